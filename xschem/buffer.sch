v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 80 0 0 {name=p3 lab=outp}
C {iopin.sym} 0 120 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
T {followers} 200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=fcol}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vss}
T {Nx=8: about 15 ohm out at 2.4 mA} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 720 270 0 0 {name=l5 lab=fcol}
C {lab_pin.sym} 680 300 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 720 330 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 720 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=COP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 400 430 0 0 {name=l10 lab=vss}
T {output wire} 420 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=CON model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 900 430 0 0 {name=l12 lab=vss}
T {sinks} 200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MBD w=2.2u l=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=1.056p ad=1.056p ps=5.36u pd=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 670 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 180 700 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 220 730 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l16 lab=vss}
T {150 uA constant in, 8 units} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=MBP w=2.2u l=0.5u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=1.056p ad=1.056p ps=5.36u pd=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 670 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 680 700 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 720 730 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l20 lab=vss}
T {16:1, 2.4 mA: drain sits below the diode} 740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MBN w=2.2u l=0.5u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=1.056p ad=1.056p ps=5.36u pd=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 670 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1180 700 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1220 730 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l24 lab=vss}
T {collector drop} 1200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RCF w=20e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1200 330 0 0 {name=l26 lab=fcol}
T {25 ohm shared: 0.12 V off the followers' Vce at power-up and full swing; the differential current cancels in it} 1220 240 0 0 0.2 0.2 {}
