v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=sigp}
C {iopin.sym} 0 40 0 0 {name=p2 lab=sign}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vset}
C {iopin.sym} 0 120 0 0 {name=p4 lab=detp}
C {iopin.sym} 0 160 0 0 {name=p5 lab=detn}
C {iopin.sym} 0 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vss}
T {bias} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB0 model=sg13_hv_nmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {10 uA PTAT reference diode} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MTS model=sg13_hv_nmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=es}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {signal cell tail 10 uA} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MTR model=sg13_hv_nmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=er}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {setpoint cell tail 10 uA} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB1 model=sg13_hv_nmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
T {follower reference 10 uA} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {W/L 10: Vsd margin at 1.71 V} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPH model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=fh}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPM model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 0 {name=l25 lab=fm}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPL model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 30 0 0 {name=l29 lab=fl}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 30 0 0 {name=l33 lab=fs}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
T {signal coupling} 200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CSP model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l37 lab=sigp}
C {lab_pin.sym} 200 430 0 0 {name=l38 lab=bp}
T {60 fF: about 30 fF seen by the output} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CSN model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l39 lab=sign}
C {lab_pin.sym} 400 430 0 0 {name=l40 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CBP model=cap_cmim w=5.29u l=5.29u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l41 lab=bp}
C {lab_pin.sym} 600 430 0 0 {name=l42 lab=vss}
T {C1 less the base and wire capacitance: ratio 1/2} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CBN model=cap_cmim w=5.29u l=5.29u m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l43 lab=bn}
C {lab_pin.sym} 800 430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RBP w=1u l=76.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l45 lab=fs}
C {lab_pin.sym} 1000 430 0 0 {name=l46 lab=bp}
T {bias: corner at 70 MHz} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RBN w=1u l=76.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l47 lab=fs}
C {lab_pin.sym} 1200 430 0 0 {name=l48 lab=bn}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RBM w=1u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l49 lab=fs}
C {lab_pin.sym} 1400 430 0 0 {name=l50 lab=bm}
T {half: same base-current drop as the pair} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CBM model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l51 lab=bm}
C {lab_pin.sym} 1600 430 0 0 {name=l52 lab=vss}
T {setpoint taps at 3/4, 1/2 and 1/4 of vset} 200 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RV1 w=0.5u l=480.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l53 lab=vset}
C {lab_pin.sym} 200 830 0 0 {name=l54 lab=gh}
T {1 Mohm string: 1 kohm source costs 0.1 %} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RV2 w=0.5u l=480.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l55 lab=gh}
C {lab_pin.sym} 400 830 0 0 {name=l56 lab=gm}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RV3 w=0.5u l=480.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l57 lab=gm}
C {lab_pin.sym} 600 830 0 0 {name=l58 lab=gl}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RV4 w=0.5u l=480.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l59 lab=gl}
C {lab_pin.sym} 800 830 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MFH model=sg13_hv_pmos spiceprefix=X w=20u l=4u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 830 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l62 lab=gh}
C {lab_pin.sym} 1020 770 0 0 {name=l63 lab=fh}
C {lab_pin.sym} 1020 800 0 0 {name=l64 lab=fh}
T {matched followers, bulk on source, 80 um2} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MFM model=sg13_hv_pmos spiceprefix=X w=20u l=4u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 830 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l66 lab=gm}
C {lab_pin.sym} 1220 770 0 0 {name=l67 lab=fm}
C {lab_pin.sym} 1220 800 0 0 {name=l68 lab=fm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MFL model=sg13_hv_pmos spiceprefix=X w=20u l=4u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 830 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1380 800 0 0 {name=l70 lab=gl}
C {lab_pin.sym} 1420 770 0 0 {name=l71 lab=fl}
C {lab_pin.sym} 1420 800 0 0 {name=l72 lab=fl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MFS model=sg13_hv_pmos spiceprefix=X w=20u l=4u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 830 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l74 lab=gm}
C {lab_pin.sym} 1620 770 0 0 {name=l75 lab=fs}
C {lab_pin.sym} 1620 800 0 0 {name=l76 lab=fs}
T {signal cell bias at the setpoint cell level} 1640 740 0 0 0.2 0.2 {}
T {squaring cells: the middle device carries half the tail at zero input} 200 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QSP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1170 0 0 {name=l77 lab=detn}
C {lab_pin.sym} 180 1200 0 0 {name=l78 lab=bp}
C {lab_pin.sym} 220 1230 0 0 {name=l79 lab=es}
C {lab_pin.sym} 220 1200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QSP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 0 {name=l81 lab=detn}
C {lab_pin.sym} 380 1200 0 0 {name=l82 lab=bp}
C {lab_pin.sym} 420 1230 0 0 {name=l83 lab=es}
C {lab_pin.sym} 420 1200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QSN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 0 0 {name=l85 lab=detn}
C {lab_pin.sym} 580 1200 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 620 1230 0 0 {name=l87 lab=es}
C {lab_pin.sym} 620 1200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QSN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1170 0 0 {name=l89 lab=detn}
C {lab_pin.sym} 780 1200 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 820 1230 0 0 {name=l91 lab=es}
C {lab_pin.sym} 820 1200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=QSM0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l93 lab=detp}
C {lab_pin.sym} 980 1200 0 0 {name=l94 lab=bm}
C {lab_pin.sym} 1020 1230 0 0 {name=l95 lab=es}
C {lab_pin.sym} 1020 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QSM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l97 lab=detp}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 lab=bm}
C {lab_pin.sym} 1220 1230 0 0 {name=l99 lab=es}
C {lab_pin.sym} 1220 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1200 0 0 {name=QSM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1170 0 0 {name=l101 lab=detp}
C {lab_pin.sym} 1380 1200 0 0 {name=l102 lab=bm}
C {lab_pin.sym} 1420 1230 0 0 {name=l103 lab=es}
C {lab_pin.sym} 1420 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=QSM3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l105 lab=detp}
C {lab_pin.sym} 1580 1200 0 0 {name=l106 lab=bm}
C {lab_pin.sym} 1620 1230 0 0 {name=l107 lab=es}
C {lab_pin.sym} 1620 1200 0 0 {name=l108 lab=vss}
T {single Nx=1 units: the kit spreads Is by 10 % per instance, whatever its area} 200 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1500 0 0 {name=QRP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1470 0 0 {name=l109 lab=detp}
C {lab_pin.sym} 180 1500 0 0 {name=l110 lab=fh}
C {lab_pin.sym} 220 1530 0 0 {name=l111 lab=er}
C {lab_pin.sym} 220 1500 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=QRP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1470 0 0 {name=l113 lab=detp}
C {lab_pin.sym} 380 1500 0 0 {name=l114 lab=fh}
C {lab_pin.sym} 420 1530 0 0 {name=l115 lab=er}
C {lab_pin.sym} 420 1500 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QRN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1470 0 0 {name=l117 lab=detp}
C {lab_pin.sym} 580 1500 0 0 {name=l118 lab=fl}
C {lab_pin.sym} 620 1530 0 0 {name=l119 lab=er}
C {lab_pin.sym} 620 1500 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=QRN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1470 0 0 {name=l121 lab=detp}
C {lab_pin.sym} 780 1500 0 0 {name=l122 lab=fl}
C {lab_pin.sym} 820 1530 0 0 {name=l123 lab=er}
C {lab_pin.sym} 820 1500 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=QRM0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1470 0 0 {name=l125 lab=detn}
C {lab_pin.sym} 980 1500 0 0 {name=l126 lab=fm}
C {lab_pin.sym} 1020 1530 0 0 {name=l127 lab=er}
C {lab_pin.sym} 1020 1500 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=QRM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1470 0 0 {name=l129 lab=detn}
C {lab_pin.sym} 1180 1500 0 0 {name=l130 lab=fm}
C {lab_pin.sym} 1220 1530 0 0 {name=l131 lab=er}
C {lab_pin.sym} 1220 1500 0 0 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1500 0 0 {name=QRM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1470 0 0 {name=l133 lab=detn}
C {lab_pin.sym} 1380 1500 0 0 {name=l134 lab=fm}
C {lab_pin.sym} 1420 1530 0 0 {name=l135 lab=er}
C {lab_pin.sym} 1420 1500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1500 0 0 {name=QRM3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1470 0 0 {name=l137 lab=detn}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=fm}
C {lab_pin.sym} 1620 1530 0 0 {name=l139 lab=er}
C {lab_pin.sym} 1620 1500 0 0 {name=l140 lab=vss}
T {averaging} 200 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=CES model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l141 lab=es}
C {lab_pin.sym} 200 1830 0 0 {name=l142 lab=vss}
T {holds the emitters over the RF cycle} 240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CER model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l143 lab=er}
C {lab_pin.sym} 400 1830 0 0 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RLP w=2u l=95.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l145 lab=dtop}
C {lab_pin.sym} 600 1830 0 0 {name=l146 lab=detp}
T {2 um wide for matching} 640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RLN w=2u l=95.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l147 lab=dtop}
C {lab_pin.sym} 800 1830 0 0 {name=l148 lab=detn}
C {sg13g2_pr/rppd.sym} 1400 1800 0 0 {name=RLC w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1770 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1400 1830 0 0 {name=l150 lab=dtop}
T {drops the common mode 0.5 V for the integrator pair} 1440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CLP model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1000 1830 0 0 {name=l152 lab=detp}
T {0.55 pF: pole near 30 MHz} 1040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CLN model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1200 1830 0 0 {name=l154 lab=detn}
T {wire loads} 200 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2100 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2070 0 0 {name=l155 lab=bp}
C {lab_pin.sym} 200 2130 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l157 lab=bn}
C {lab_pin.sym} 400 2130 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2100 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l159 lab=bm}
C {lab_pin.sym} 600 2130 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l161 lab=es}
C {lab_pin.sym} 800 2130 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2100 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 0 {name=l163 lab=er}
C {lab_pin.sym} 1000 2130 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l165 lab=fh}
C {lab_pin.sym} 1200 2130 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2100 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 2070 0 0 {name=l167 lab=fm}
C {lab_pin.sym} 1400 2130 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l169 lab=fl}
C {lab_pin.sym} 1600 2130 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2100 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2070 0 0 {name=l171 lab=fs}
C {lab_pin.sym} 1800 2130 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l173 lab=detp}
C {lab_pin.sym} 2000 2130 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 2100 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 2070 0 0 {name=l175 lab=detn}
C {lab_pin.sym} 2200 2130 0 0 {name=l176 lab=vss}
