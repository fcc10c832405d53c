v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=t1p}
C {iopin.sym} 0 40 0 0 {name=p2 lab=t1n}
C {iopin.sym} 0 80 0 0 {name=p3 lab=t2p}
C {iopin.sym} 0 120 0 0 {name=p4 lab=t2n}
C {iopin.sym} 0 160 0 0 {name=p5 lab=t3p}
C {iopin.sym} 0 200 0 0 {name=p6 lab=t3n}
C {iopin.sym} 0 240 0 0 {name=p7 lab=t4p}
C {iopin.sym} 0 280 0 0 {name=p8 lab=t4n}
C {iopin.sym} 0 320 0 0 {name=p9 lab=t5p}
C {iopin.sym} 0 360 0 0 {name=p10 lab=t5n}
C {iopin.sym} 0 400 0 0 {name=p11 lab=tail1}
C {iopin.sym} 0 440 0 0 {name=p12 lab=tail2}
C {iopin.sym} 0 480 0 0 {name=p13 lab=tail3}
C {iopin.sym} 0 520 0 0 {name=p14 lab=tail4}
C {iopin.sym} 0 560 0 0 {name=p15 lab=tail5}
C {iopin.sym} 0 600 0 0 {name=p16 lab=outp}
C {iopin.sym} 0 640 0 0 {name=p17 lab=outn}
C {iopin.sym} 0 680 0 0 {name=p18 lab=vcm}
C {iopin.sym} 0 720 0 0 {name=p19 lab=ibias}
C {iopin.sym} 0 760 0 0 {name=p20 lab=vdd}
C {iopin.sym} 0 800 0 0 {name=p21 lab=vss}
T {pairs, crossed so outp follows inp} 200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=outn}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=t1p}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=tail1}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vss}
T {Nx=8: RE 3.6 ohm, 41 mS at 1.25 mA} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 270 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=t1n}
C {lab_pin.sym} 420 330 0 0 {name=l7 lab=tail1}
C {lab_pin.sym} 420 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 720 270 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 680 300 0 0 {name=l10 lab=t2p}
C {lab_pin.sym} 720 330 0 0 {name=l11 lab=tail2}
C {lab_pin.sym} 720 300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 920 270 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 880 300 0 0 {name=l14 lab=t2n}
C {lab_pin.sym} 920 330 0 0 {name=l15 lab=tail2}
C {lab_pin.sym} 920 300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 270 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1180 300 0 0 {name=l18 lab=t3p}
C {lab_pin.sym} 1220 330 0 0 {name=l19 lab=tail3}
C {lab_pin.sym} 1220 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=Q3N model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1420 270 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1380 300 0 0 {name=l22 lab=t3n}
C {lab_pin.sym} 1420 330 0 0 {name=l23 lab=tail3}
C {lab_pin.sym} 1420 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 300 0 0 {name=Q4P model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1720 270 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1680 300 0 0 {name=l26 lab=t4p}
C {lab_pin.sym} 1720 330 0 0 {name=l27 lab=tail4}
C {lab_pin.sym} 1720 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 300 0 0 {name=Q4N model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1920 270 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 1880 300 0 0 {name=l30 lab=t4n}
C {lab_pin.sym} 1920 330 0 0 {name=l31 lab=tail4}
C {lab_pin.sym} 1920 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 300 0 0 {name=Q5P model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2220 270 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 2180 300 0 0 {name=l34 lab=t5p}
C {lab_pin.sym} 2220 330 0 0 {name=l35 lab=tail5}
C {lab_pin.sym} 2220 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=Q5N model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3: RE 9.5 ohm widens the last step by about 1.5 dB for range at 2.7 GHz, and less Cbc on the load} 2240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 270 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 2380 300 0 0 {name=l38 lab=t5n}
C {lab_pin.sym} 2420 330 0 0 {name=l39 lab=tail5}
C {lab_pin.sym} 2420 300 0 0 {name=l40 lab=vss}
T {neutralization of the tap 1 pair} 1200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CN1P model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1200 730 0 0 {name=l62 lab=t1p}
T {16 fF, about Cbc of Q1P: cancels the Cbc feedthrough of the large tap 1 signal, which held tap 5 up} 1220 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 700 0 0 {name=CN1N model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 1700 730 0 0 {name=l64 lab=t1n}
T {bottom plates on the taps} 1720 640 0 0 0.2 0.2 {}
T {shared load} 200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RLP w=6e-6 l=5.64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 200 730 0 0 {name=l42 lab=outp}
T {RL 256 ohm: centres gain_max at slow_cold and gain_min at fast_hot in their margins; w=6u for 1.25 mA} 220 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=RLN w=6e-6 l=5.64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 670 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 700 730 0 0 {name=l44 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=COP model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 400 730 0 0 {name=l46 lab=vss}
T {load wire} 420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 700 0 0 {name=CON model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 900 730 0 0 {name=l48 lab=vss}
T {common-mode reference} 200 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MVD w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1070 0 0 {name=l49 lab=ibias}
C {lab_pin.sym} 180 1100 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 220 1130 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l52 lab=vss}
T {10 uA PTAT in} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1100 0 0 {name=MVS w=10u l=1u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1070 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 680 1100 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 720 1130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 1100 0 0 {name=l56 lab=vss}
T {m=20: 0.2 mA} 740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RVCM w=6e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1200 1130 0 0 {name=l58 lab=vcm}
T {2.2 kohm: 0.46 V below vdd at 27 C} 1220 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1100 0 0 {name=CVCM model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1700 1130 0 0 {name=l60 lab=vcm}
T {5 pF to vdd: vcm quiet at RF} 1720 1040 0 0 0.2 0.2 {}
T {start-up pull-up for vcm} 200 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=RB w=1e-6 l=99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 200 1530 0 0 {name=l66 lab=vb}
T {26 kohm: reference 0.52 V below vdd, 60 mV under vcm} 220 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MVB w=10u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1470 0 0 {name=l67 lab=vb}
C {lab_pin.sym} 680 1500 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 720 1530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 720 1500 0 0 {name=l70 lab=vss}
T {20 uA} 740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MVT w=10u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1470 0 0 {name=l71 lab=ct}
C {lab_pin.sym} 1180 1500 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 1220 1530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l74 lab=vss}
T {20 uA tail} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1500 0 0 {name=M1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1470 0 0 {name=l75 lab=dp}
C {lab_pin.sym} 1680 1500 0 0 {name=l76 lab=vcm}
C {lab_pin.sym} 1720 1530 0 0 {name=l77 lab=ct}
C {lab_pin.sym} 1720 1500 0 0 {name=l78 lab=vss}
T {compares vcm with vb} 1740 1440 0 0 0.2 0.2 {}
T {matched to M1} 2240 1440 0 0 0.2 0.2 {}
T {diode for MP2, 20 uA at most} 240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1500 0 0 {name=M2 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1470 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2180 1500 0 0 {name=l80 lab=vb}
C {lab_pin.sym} 2220 1530 0 0 {name=l81 lab=ct}
C {lab_pin.sym} 2220 1500 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MP1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.96p ad=0.96p ps=4.96u pd=4.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1830 0 0 {name=l83 lab=dp}
C {lab_pin.sym} 180 1800 0 0 {name=l84 lab=dp}
C {lab_pin.sym} 220 1770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1800 0 0 {name=MP2 w=2u l=0.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X as=0.96p ad=0.96p ps=4.96u pd=4.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1830 0 0 {name=l87 lab=g}
C {lab_pin.sym} 680 1800 0 0 {name=l88 lab=dp}
C {lab_pin.sym} 720 1770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 720 1800 0 0 {name=l90 lab=vdd}
T {8:1, lifts g to vdd once vcm is up} 740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RG w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l91 lab=g}
C {lab_pin.sym} 1200 1830 0 0 {name=l92 lab=vss}
T {50 kohm: pull-up on by default} 1220 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1800 0 0 {name=CG model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l93 lab=g}
C {lab_pin.sym} 1700 1830 0 0 {name=l94 lab=vss}
T {12 pF holds g low against the pull-up's Cgs while vdd ramps} 1720 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1800 0 0 {name=MPS w=5u l=0.5u ng=1 m=240 model=sg13_hv_pmos spiceprefix=X as=2.4p ad=2.4p ps=10.96u pd=10.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1830 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 2180 1800 0 0 {name=l96 lab=g}
C {lab_pin.sym} 2220 1770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2220 1800 0 0 {name=l98 lab=vdd}
T {m=240: several mA into the coupling caps at 1 V of supply, off in operation} 2240 1740 0 0 0.2 0.2 {}
