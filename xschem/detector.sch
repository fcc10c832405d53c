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
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB0 model=sg13_hv_nmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {10 uA PTAT reference diode} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MTS model=sg13_hv_nmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=es}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {signal cell tail 10 uA, 160 um2: the cells run unbalanced} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MTR model=sg13_hv_nmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=er}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {setpoint cell tail 10 uA} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB1 model=sg13_hv_nmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
T {follower reference 10 uA} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {W/L 10: Vsd margin at 1.71 V, 160 um2 for matching} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPH model=sg13_hv_pmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=fh}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPM model=sg13_hv_pmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 0 {name=l25 lab=fm}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPL model=sg13_hv_pmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 30 0 0 {name=l29 lab=fl}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 30 0 0 {name=l33 lab=fs}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
T {signal coupling} 200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CSP model=cap_cmim w=15.7u l=15.7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l37 lab=sigp}
C {lab_pin.sym} 200 430 0 0 {name=l38 lab=bp}
T {about 0.9 of the output reaches the bases} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CSN model=cap_cmim w=15.7u l=15.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l39 lab=sign}
C {lab_pin.sym} 400 430 0 0 {name=l40 lab=bn}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RBP w=0.5u l=95.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l41 lab=fs}
C {lab_pin.sym} 1000 430 0 0 {name=l42 lab=bp}
T {bias: corner near 9 MHz} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RBN w=0.5u l=95.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l43 lab=fs}
C {lab_pin.sym} 1200 430 0 0 {name=l44 lab=bn}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RBM w=1u l=28.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l45 lab=fs}
C {lab_pin.sym} 1400 430 0 0 {name=l46 lab=bm}
T {same base-current drop as the outer devices} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CBM model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l47 lab=bm}
C {lab_pin.sym} 1600 430 0 0 {name=l48 lab=vss}
T {middle bases held at RF} 1640 340 0 0 0.2 0.2 {}
T {setpoint taps at 0.95, 0.5 and 0.05 of vset} 200 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RV1 w=0.5u l=23.77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l49 lab=vset}
C {lab_pin.sym} 200 830 0 0 {name=l50 lab=gh}
T {250 kohm string: follower gates recover from output steps in a few ns} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RV2 w=0.5u l=216.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l51 lab=gh}
C {lab_pin.sym} 400 830 0 0 {name=l52 lab=gm}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RV3 w=0.5u l=216.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l53 lab=gm}
C {lab_pin.sym} 600 830 0 0 {name=l54 lab=gl}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RV4 w=0.5u l=23.77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l55 lab=gl}
C {lab_pin.sym} 800 830 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MFH model=sg13_hv_pmos spiceprefix=X w=20u l=4u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 830 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l58 lab=gh}
C {lab_pin.sym} 1020 770 0 0 {name=l59 lab=fh}
C {lab_pin.sym} 1020 800 0 0 {name=l60 lab=fh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MFM model=sg13_hv_pmos spiceprefix=X w=20u l=4u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 830 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l62 lab=gm}
C {lab_pin.sym} 1220 770 0 0 {name=l63 lab=fm}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=fm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MFL model=sg13_hv_pmos spiceprefix=X w=20u l=4u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 830 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1380 800 0 0 {name=l66 lab=gl}
C {lab_pin.sym} 1420 770 0 0 {name=l67 lab=fl}
C {lab_pin.sym} 1420 800 0 0 {name=l68 lab=fl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MFS model=sg13_hv_pmos spiceprefix=X w=20u l=4u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 830 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1620 770 0 0 {name=l71 lab=fs}
C {lab_pin.sym} 1620 800 0 0 {name=l72 lab=fs}
T {matched followers, bulk on source, 80 um2: larger gates hold string disturbances for 50 ns} 1040 740 0 0 0.2 0.2 {}
T {signal cell bias, gate off the string: its base-current steps would reach fm} 1640 740 0 0 0.2 0.2 {}
T {squaring cells: middle area ten times the outer area, which cancels the fourth-order term} 200 1050 0 0 0.2 0.2 {}
T {the middle devices feed the opposite output, so the output common mode stays put} 200 1080 0 0 0.2 0.2 {}
T {the kit spreads Is by 10 % per instance whatever its Nx, so matching comes from the instance count} 200 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QSP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1170 0 0 {name=l73 lab=detn}
C {lab_pin.sym} 180 1200 0 0 {name=l74 lab=bp}
C {lab_pin.sym} 220 1230 0 0 {name=l75 lab=es}
C {lab_pin.sym} 220 1200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QSP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 0 {name=l77 lab=detn}
C {lab_pin.sym} 380 1200 0 0 {name=l78 lab=bp}
C {lab_pin.sym} 420 1230 0 0 {name=l79 lab=es}
C {lab_pin.sym} 420 1200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QSP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 0 0 {name=l81 lab=detn}
C {lab_pin.sym} 580 1200 0 0 {name=l82 lab=bp}
C {lab_pin.sym} 620 1230 0 0 {name=l83 lab=es}
C {lab_pin.sym} 620 1200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QSP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1170 0 0 {name=l85 lab=detn}
C {lab_pin.sym} 780 1200 0 0 {name=l86 lab=bp}
C {lab_pin.sym} 820 1230 0 0 {name=l87 lab=es}
C {lab_pin.sym} 820 1200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=QSP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l89 lab=detn}
C {lab_pin.sym} 980 1200 0 0 {name=l90 lab=bp}
C {lab_pin.sym} 1020 1230 0 0 {name=l91 lab=es}
C {lab_pin.sym} 1020 1200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QSP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l93 lab=detn}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 lab=bp}
C {lab_pin.sym} 1220 1230 0 0 {name=l95 lab=es}
C {lab_pin.sym} 1220 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1200 0 0 {name=QSP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1170 0 0 {name=l97 lab=detn}
C {lab_pin.sym} 1380 1200 0 0 {name=l98 lab=bp}
C {lab_pin.sym} 1420 1230 0 0 {name=l99 lab=es}
C {lab_pin.sym} 1420 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=QSP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l101 lab=detn}
C {lab_pin.sym} 1580 1200 0 0 {name=l102 lab=bp}
C {lab_pin.sym} 1620 1230 0 0 {name=l103 lab=es}
C {lab_pin.sym} 1620 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1500 0 0 {name=QSN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1470 0 0 {name=l105 lab=detn}
C {lab_pin.sym} 180 1500 0 0 {name=l106 lab=bn}
C {lab_pin.sym} 220 1530 0 0 {name=l107 lab=es}
C {lab_pin.sym} 220 1500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=QSN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1470 0 0 {name=l109 lab=detn}
C {lab_pin.sym} 380 1500 0 0 {name=l110 lab=bn}
C {lab_pin.sym} 420 1530 0 0 {name=l111 lab=es}
C {lab_pin.sym} 420 1500 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QSN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1470 0 0 {name=l113 lab=detn}
C {lab_pin.sym} 580 1500 0 0 {name=l114 lab=bn}
C {lab_pin.sym} 620 1530 0 0 {name=l115 lab=es}
C {lab_pin.sym} 620 1500 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=QSN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1470 0 0 {name=l117 lab=detn}
C {lab_pin.sym} 780 1500 0 0 {name=l118 lab=bn}
C {lab_pin.sym} 820 1530 0 0 {name=l119 lab=es}
C {lab_pin.sym} 820 1500 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=QSN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1470 0 0 {name=l121 lab=detn}
C {lab_pin.sym} 980 1500 0 0 {name=l122 lab=bn}
C {lab_pin.sym} 1020 1530 0 0 {name=l123 lab=es}
C {lab_pin.sym} 1020 1500 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=QSN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1470 0 0 {name=l125 lab=detn}
C {lab_pin.sym} 1180 1500 0 0 {name=l126 lab=bn}
C {lab_pin.sym} 1220 1530 0 0 {name=l127 lab=es}
C {lab_pin.sym} 1220 1500 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1500 0 0 {name=QSN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1470 0 0 {name=l129 lab=detn}
C {lab_pin.sym} 1380 1500 0 0 {name=l130 lab=bn}
C {lab_pin.sym} 1420 1530 0 0 {name=l131 lab=es}
C {lab_pin.sym} 1420 1500 0 0 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1500 0 0 {name=QSN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1470 0 0 {name=l133 lab=detn}
C {lab_pin.sym} 1580 1500 0 0 {name=l134 lab=bn}
C {lab_pin.sym} 1620 1530 0 0 {name=l135 lab=es}
C {lab_pin.sym} 1620 1500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1800 0 0 {name=QSM0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 1770 0 0 {name=l137 lab=detp}
C {lab_pin.sym} 180 1800 0 0 {name=l138 lab=bm}
C {lab_pin.sym} 220 1830 0 0 {name=l139 lab=es}
C {lab_pin.sym} 220 1800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=QSM1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 1770 0 0 {name=l141 lab=detp}
C {lab_pin.sym} 380 1800 0 0 {name=l142 lab=bm}
C {lab_pin.sym} 420 1830 0 0 {name=l143 lab=es}
C {lab_pin.sym} 420 1800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1800 0 0 {name=QSM2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 1770 0 0 {name=l145 lab=detp}
C {lab_pin.sym} 580 1800 0 0 {name=l146 lab=bm}
C {lab_pin.sym} 620 1830 0 0 {name=l147 lab=es}
C {lab_pin.sym} 620 1800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1800 0 0 {name=QSM3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 1770 0 0 {name=l149 lab=detp}
C {lab_pin.sym} 780 1800 0 0 {name=l150 lab=bm}
C {lab_pin.sym} 820 1830 0 0 {name=l151 lab=es}
C {lab_pin.sym} 820 1800 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 1800 0 0 {name=QSM4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 1770 0 0 {name=l153 lab=detp}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=bm}
C {lab_pin.sym} 1020 1830 0 0 {name=l155 lab=es}
C {lab_pin.sym} 1020 1800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=QSM5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1220 1770 0 0 {name=l157 lab=detp}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=bm}
C {lab_pin.sym} 1220 1830 0 0 {name=l159 lab=es}
C {lab_pin.sym} 1220 1800 0 0 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1800 0 0 {name=QSM6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 1770 0 0 {name=l161 lab=detp}
C {lab_pin.sym} 1380 1800 0 0 {name=l162 lab=bm}
C {lab_pin.sym} 1420 1830 0 0 {name=l163 lab=es}
C {lab_pin.sym} 1420 1800 0 0 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1800 0 0 {name=QSM7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 1770 0 0 {name=l165 lab=detp}
C {lab_pin.sym} 1580 1800 0 0 {name=l166 lab=bm}
C {lab_pin.sym} 1620 1830 0 0 {name=l167 lab=es}
C {lab_pin.sym} 1620 1800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 2100 0 0 {name=QSM8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 2070 0 0 {name=l169 lab=detp}
C {lab_pin.sym} 180 2100 0 0 {name=l170 lab=bm}
C {lab_pin.sym} 220 2130 0 0 {name=l171 lab=es}
C {lab_pin.sym} 220 2100 0 0 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2100 0 0 {name=QSM9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 2070 0 0 {name=l173 lab=detp}
C {lab_pin.sym} 380 2100 0 0 {name=l174 lab=bm}
C {lab_pin.sym} 420 2130 0 0 {name=l175 lab=es}
C {lab_pin.sym} 420 2100 0 0 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2100 0 0 {name=QSM10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 2070 0 0 {name=l177 lab=detp}
C {lab_pin.sym} 580 2100 0 0 {name=l178 lab=bm}
C {lab_pin.sym} 620 2130 0 0 {name=l179 lab=es}
C {lab_pin.sym} 620 2100 0 0 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2100 0 0 {name=QSM11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 2070 0 0 {name=l181 lab=detp}
C {lab_pin.sym} 780 2100 0 0 {name=l182 lab=bm}
C {lab_pin.sym} 820 2130 0 0 {name=l183 lab=es}
C {lab_pin.sym} 820 2100 0 0 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 2100 0 0 {name=QSM12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 2070 0 0 {name=l185 lab=detp}
C {lab_pin.sym} 980 2100 0 0 {name=l186 lab=bm}
C {lab_pin.sym} 1020 2130 0 0 {name=l187 lab=es}
C {lab_pin.sym} 1020 2100 0 0 {name=l188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2100 0 0 {name=QSM13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1220 2070 0 0 {name=l189 lab=detp}
C {lab_pin.sym} 1180 2100 0 0 {name=l190 lab=bm}
C {lab_pin.sym} 1220 2130 0 0 {name=l191 lab=es}
C {lab_pin.sym} 1220 2100 0 0 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 2100 0 0 {name=QSM14 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 2070 0 0 {name=l193 lab=detp}
C {lab_pin.sym} 1380 2100 0 0 {name=l194 lab=bm}
C {lab_pin.sym} 1420 2130 0 0 {name=l195 lab=es}
C {lab_pin.sym} 1420 2100 0 0 {name=l196 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2100 0 0 {name=QSM15 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 2070 0 0 {name=l197 lab=detp}
C {lab_pin.sym} 1580 2100 0 0 {name=l198 lab=bm}
C {lab_pin.sym} 1620 2130 0 0 {name=l199 lab=es}
C {lab_pin.sym} 1620 2100 0 0 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 2400 0 0 {name=QRP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 2370 0 0 {name=l201 lab=detp}
C {lab_pin.sym} 180 2400 0 0 {name=l202 lab=fh}
C {lab_pin.sym} 220 2430 0 0 {name=l203 lab=er}
C {lab_pin.sym} 220 2400 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2400 0 0 {name=QRP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2370 0 0 {name=l205 lab=detp}
C {lab_pin.sym} 380 2400 0 0 {name=l206 lab=fh}
C {lab_pin.sym} 420 2430 0 0 {name=l207 lab=er}
C {lab_pin.sym} 420 2400 0 0 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2400 0 0 {name=QRP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 2370 0 0 {name=l209 lab=detp}
C {lab_pin.sym} 580 2400 0 0 {name=l210 lab=fh}
C {lab_pin.sym} 620 2430 0 0 {name=l211 lab=er}
C {lab_pin.sym} 620 2400 0 0 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2400 0 0 {name=QRP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2370 0 0 {name=l213 lab=detp}
C {lab_pin.sym} 780 2400 0 0 {name=l214 lab=fh}
C {lab_pin.sym} 820 2430 0 0 {name=l215 lab=er}
C {lab_pin.sym} 820 2400 0 0 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 2400 0 0 {name=QRP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 2370 0 0 {name=l217 lab=detp}
C {lab_pin.sym} 980 2400 0 0 {name=l218 lab=fh}
C {lab_pin.sym} 1020 2430 0 0 {name=l219 lab=er}
C {lab_pin.sym} 1020 2400 0 0 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2400 0 0 {name=QRP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2370 0 0 {name=l221 lab=detp}
C {lab_pin.sym} 1180 2400 0 0 {name=l222 lab=fh}
C {lab_pin.sym} 1220 2430 0 0 {name=l223 lab=er}
C {lab_pin.sym} 1220 2400 0 0 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 2400 0 0 {name=QRP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 2370 0 0 {name=l225 lab=detp}
C {lab_pin.sym} 1380 2400 0 0 {name=l226 lab=fh}
C {lab_pin.sym} 1420 2430 0 0 {name=l227 lab=er}
C {lab_pin.sym} 1420 2400 0 0 {name=l228 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2400 0 0 {name=QRP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2370 0 0 {name=l229 lab=detp}
C {lab_pin.sym} 1580 2400 0 0 {name=l230 lab=fh}
C {lab_pin.sym} 1620 2430 0 0 {name=l231 lab=er}
C {lab_pin.sym} 1620 2400 0 0 {name=l232 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 2700 0 0 {name=QRN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 2670 0 0 {name=l233 lab=detp}
C {lab_pin.sym} 180 2700 0 0 {name=l234 lab=fl}
C {lab_pin.sym} 220 2730 0 0 {name=l235 lab=er}
C {lab_pin.sym} 220 2700 0 0 {name=l236 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2700 0 0 {name=QRN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2670 0 0 {name=l237 lab=detp}
C {lab_pin.sym} 380 2700 0 0 {name=l238 lab=fl}
C {lab_pin.sym} 420 2730 0 0 {name=l239 lab=er}
C {lab_pin.sym} 420 2700 0 0 {name=l240 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2700 0 0 {name=QRN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 2670 0 0 {name=l241 lab=detp}
C {lab_pin.sym} 580 2700 0 0 {name=l242 lab=fl}
C {lab_pin.sym} 620 2730 0 0 {name=l243 lab=er}
C {lab_pin.sym} 620 2700 0 0 {name=l244 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2700 0 0 {name=QRN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2670 0 0 {name=l245 lab=detp}
C {lab_pin.sym} 780 2700 0 0 {name=l246 lab=fl}
C {lab_pin.sym} 820 2730 0 0 {name=l247 lab=er}
C {lab_pin.sym} 820 2700 0 0 {name=l248 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 2700 0 0 {name=QRN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 2670 0 0 {name=l249 lab=detp}
C {lab_pin.sym} 980 2700 0 0 {name=l250 lab=fl}
C {lab_pin.sym} 1020 2730 0 0 {name=l251 lab=er}
C {lab_pin.sym} 1020 2700 0 0 {name=l252 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2700 0 0 {name=QRN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2670 0 0 {name=l253 lab=detp}
C {lab_pin.sym} 1180 2700 0 0 {name=l254 lab=fl}
C {lab_pin.sym} 1220 2730 0 0 {name=l255 lab=er}
C {lab_pin.sym} 1220 2700 0 0 {name=l256 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 2700 0 0 {name=QRN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 2670 0 0 {name=l257 lab=detp}
C {lab_pin.sym} 1380 2700 0 0 {name=l258 lab=fl}
C {lab_pin.sym} 1420 2730 0 0 {name=l259 lab=er}
C {lab_pin.sym} 1420 2700 0 0 {name=l260 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2700 0 0 {name=QRN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2670 0 0 {name=l261 lab=detp}
C {lab_pin.sym} 1580 2700 0 0 {name=l262 lab=fl}
C {lab_pin.sym} 1620 2730 0 0 {name=l263 lab=er}
C {lab_pin.sym} 1620 2700 0 0 {name=l264 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 3000 0 0 {name=QRM0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 2970 0 0 {name=l265 lab=detn}
C {lab_pin.sym} 180 3000 0 0 {name=l266 lab=fm}
C {lab_pin.sym} 220 3030 0 0 {name=l267 lab=er}
C {lab_pin.sym} 220 3000 0 0 {name=l268 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 3000 0 0 {name=QRM1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 2970 0 0 {name=l269 lab=detn}
C {lab_pin.sym} 380 3000 0 0 {name=l270 lab=fm}
C {lab_pin.sym} 420 3030 0 0 {name=l271 lab=er}
C {lab_pin.sym} 420 3000 0 0 {name=l272 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 3000 0 0 {name=QRM2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 2970 0 0 {name=l273 lab=detn}
C {lab_pin.sym} 580 3000 0 0 {name=l274 lab=fm}
C {lab_pin.sym} 620 3030 0 0 {name=l275 lab=er}
C {lab_pin.sym} 620 3000 0 0 {name=l276 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 3000 0 0 {name=QRM3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 2970 0 0 {name=l277 lab=detn}
C {lab_pin.sym} 780 3000 0 0 {name=l278 lab=fm}
C {lab_pin.sym} 820 3030 0 0 {name=l279 lab=er}
C {lab_pin.sym} 820 3000 0 0 {name=l280 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 3000 0 0 {name=QRM4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 2970 0 0 {name=l281 lab=detn}
C {lab_pin.sym} 980 3000 0 0 {name=l282 lab=fm}
C {lab_pin.sym} 1020 3030 0 0 {name=l283 lab=er}
C {lab_pin.sym} 1020 3000 0 0 {name=l284 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 3000 0 0 {name=QRM5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1220 2970 0 0 {name=l285 lab=detn}
C {lab_pin.sym} 1180 3000 0 0 {name=l286 lab=fm}
C {lab_pin.sym} 1220 3030 0 0 {name=l287 lab=er}
C {lab_pin.sym} 1220 3000 0 0 {name=l288 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 3000 0 0 {name=QRM6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 2970 0 0 {name=l289 lab=detn}
C {lab_pin.sym} 1380 3000 0 0 {name=l290 lab=fm}
C {lab_pin.sym} 1420 3030 0 0 {name=l291 lab=er}
C {lab_pin.sym} 1420 3000 0 0 {name=l292 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 3000 0 0 {name=QRM7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 2970 0 0 {name=l293 lab=detn}
C {lab_pin.sym} 1580 3000 0 0 {name=l294 lab=fm}
C {lab_pin.sym} 1620 3030 0 0 {name=l295 lab=er}
C {lab_pin.sym} 1620 3000 0 0 {name=l296 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 3300 0 0 {name=QRM8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 3270 0 0 {name=l297 lab=detn}
C {lab_pin.sym} 180 3300 0 0 {name=l298 lab=fm}
C {lab_pin.sym} 220 3330 0 0 {name=l299 lab=er}
C {lab_pin.sym} 220 3300 0 0 {name=l300 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 3300 0 0 {name=QRM9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 3270 0 0 {name=l301 lab=detn}
C {lab_pin.sym} 380 3300 0 0 {name=l302 lab=fm}
C {lab_pin.sym} 420 3330 0 0 {name=l303 lab=er}
C {lab_pin.sym} 420 3300 0 0 {name=l304 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 3300 0 0 {name=QRM10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 3270 0 0 {name=l305 lab=detn}
C {lab_pin.sym} 580 3300 0 0 {name=l306 lab=fm}
C {lab_pin.sym} 620 3330 0 0 {name=l307 lab=er}
C {lab_pin.sym} 620 3300 0 0 {name=l308 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 3300 0 0 {name=QRM11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 3270 0 0 {name=l309 lab=detn}
C {lab_pin.sym} 780 3300 0 0 {name=l310 lab=fm}
C {lab_pin.sym} 820 3330 0 0 {name=l311 lab=er}
C {lab_pin.sym} 820 3300 0 0 {name=l312 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 3300 0 0 {name=QRM12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 3270 0 0 {name=l313 lab=detn}
C {lab_pin.sym} 980 3300 0 0 {name=l314 lab=fm}
C {lab_pin.sym} 1020 3330 0 0 {name=l315 lab=er}
C {lab_pin.sym} 1020 3300 0 0 {name=l316 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 3300 0 0 {name=QRM13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1220 3270 0 0 {name=l317 lab=detn}
C {lab_pin.sym} 1180 3300 0 0 {name=l318 lab=fm}
C {lab_pin.sym} 1220 3330 0 0 {name=l319 lab=er}
C {lab_pin.sym} 1220 3300 0 0 {name=l320 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 3300 0 0 {name=QRM14 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 3270 0 0 {name=l321 lab=detn}
C {lab_pin.sym} 1380 3300 0 0 {name=l322 lab=fm}
C {lab_pin.sym} 1420 3330 0 0 {name=l323 lab=er}
C {lab_pin.sym} 1420 3300 0 0 {name=l324 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 3300 0 0 {name=QRM15 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 3270 0 0 {name=l325 lab=detn}
C {lab_pin.sym} 1580 3300 0 0 {name=l326 lab=fm}
C {lab_pin.sym} 1620 3330 0 0 {name=l327 lab=er}
C {lab_pin.sym} 1620 3300 0 0 {name=l328 lab=vss}
T {averaging} 200 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3800 0 0 {name=CES model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3770 0 0 {name=l329 lab=es}
C {lab_pin.sym} 200 3830 0 0 {name=l330 lab=vss}
T {holds the emitters over the RF cycle} 240 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3800 0 0 {name=CER model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3770 0 0 {name=l331 lab=er}
C {lab_pin.sym} 400 3830 0 0 {name=l332 lab=vss}
C {sg13g2_pr/rppd.sym} 600 3800 0 0 {name=RLP w=2u l=55.50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3770 0 0 {name=l333 lab=dtop}
C {lab_pin.sym} 600 3830 0 0 {name=l334 lab=detp}
T {detector gain against the loop crossover} 640 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3800 0 0 {name=RLN w=2u l=55.50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3770 0 0 {name=l335 lab=dtop}
C {lab_pin.sym} 800 3830 0 0 {name=l336 lab=detn}
C {sg13g2_pr/cap_cmim.sym} 1000 3800 0 0 {name=CLP model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3770 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1000 3830 0 0 {name=l338 lab=detp}
C {sg13g2_pr/cap_cmim.sym} 1200 3800 0 0 {name=CLN model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3770 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 1200 3830 0 0 {name=l340 lab=detn}
T {0.54 pF: pole near 35 MHz} 1040 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3800 0 0 {name=RLC w=2u l=192.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3770 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 1400 3830 0 0 {name=l342 lab=dtop}
T {drops the common mode 0.5 V for the integrator pair} 1440 3740 0 0 0.2 0.2 {}
T {neutralization: each cap matches the base-collector capacitance that the opposite output drives into the same node} 200 3980 0 0 0.2 0.2 {}
T {uncancelled, the output swing reaches fm through the follower gate and settles in about 70 ns} 200 4010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 4130 0 0 {name=CNM model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4100 0 0 {name=l343 lab=detp}
C {lab_pin.sym} 200 4160 0 0 {name=l344 lab=fm}
T {300 fF: sixteen Nx=10 collectors} 240 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 4130 0 0 {name=CNS model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 4100 0 0 {name=l345 lab=detn}
C {lab_pin.sym} 400 4160 0 0 {name=l346 lab=bm}
C {sg13g2_pr/cap_cmim.sym} 600 4130 0 0 {name=CNH model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 4100 0 0 {name=l347 lab=detn}
C {lab_pin.sym} 600 4160 0 0 {name=l348 lab=fh}
T {15 fF: eight Nx=1 collectors} 640 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 4130 0 0 {name=CNL model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 4100 0 0 {name=l349 lab=detn}
C {lab_pin.sym} 800 4160 0 0 {name=l350 lab=fl}
C {sg13g2_pr/cap_cmim.sym} 1000 4130 0 0 {name=CNP model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 4100 0 0 {name=l351 lab=detp}
C {lab_pin.sym} 1000 4160 0 0 {name=l352 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 4130 0 0 {name=CNN model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4100 0 0 {name=l353 lab=detp}
C {lab_pin.sym} 1200 4160 0 0 {name=l354 lab=bn}
T {wire loads} 200 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 4400 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 4370 0 0 {name=l355 lab=bp}
C {lab_pin.sym} 200 4430 0 0 {name=l356 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 4400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 4370 0 0 {name=l357 lab=bn}
C {lab_pin.sym} 400 4430 0 0 {name=l358 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 4400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 4370 0 0 {name=l359 lab=bm}
C {lab_pin.sym} 600 4430 0 0 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 4400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 4370 0 0 {name=l361 lab=es}
C {lab_pin.sym} 800 4430 0 0 {name=l362 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 4400 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 4370 0 0 {name=l363 lab=er}
C {lab_pin.sym} 1000 4430 0 0 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 4400 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 4370 0 0 {name=l365 lab=fh}
C {lab_pin.sym} 1200 4430 0 0 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 4400 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 4370 0 0 {name=l367 lab=fm}
C {lab_pin.sym} 1400 4430 0 0 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 4400 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 4370 0 0 {name=l369 lab=fl}
C {lab_pin.sym} 1600 4430 0 0 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 4400 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 4370 0 0 {name=l371 lab=fs}
C {lab_pin.sym} 1800 4430 0 0 {name=l372 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 4400 0 0 {name=CW9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 4370 0 0 {name=l373 lab=detp}
C {lab_pin.sym} 2000 4430 0 0 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 4400 0 0 {name=CW10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2200 4370 0 0 {name=l375 lab=detn}
C {lab_pin.sym} 2200 4430 0 0 {name=l376 lab=vss}
