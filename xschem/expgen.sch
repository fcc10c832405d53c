v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 0 40 0 0 {name=p2 lab=iref}
C {iopin.sym} 0 80 0 0 {name=p3 lab=tail1}
C {iopin.sym} 0 120 0 0 {name=p4 lab=tail2}
C {iopin.sym} 0 160 0 0 {name=p5 lab=tail3}
C {iopin.sym} 0 200 0 0 {name=p6 lab=tail4}
C {iopin.sym} 0 240 0 0 {name=p7 lab=tail5}
C {iopin.sym} 0 280 0 0 {name=p8 lab=ib_buf}
C {iopin.sym} 0 320 0 0 {name=p9 lab=ib_det}
C {iopin.sym} 0 360 0 0 {name=p10 lab=ib_int}
C {iopin.sym} 0 400 0 0 {name=p11 lab=ib_vcm}
C {iopin.sym} 0 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} 0 480 0 0 {name=p13 lab=vss}
T {iref input and constant-current lines} 200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MNREF w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=21.92u pd=21.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 220 70 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {20 uA diode, l=2u for matching} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MNPREF w=5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.4p ad=2.4p ps=10.96u pd=10.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 100 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 420 70 0 0 {name=l6 lab=pref}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vss}
T {10 uA into the constant PMOS line} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MPREF w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 100 0 0 {name=l9 lab=pref}
C {lab_pin.sym} 620 70 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=pref}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=vdd}
T {10 uA diode, unit 10u/2u = 5 uA} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MPREFB w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 100 0 0 {name=l13 lab=pref}
C {lab_pin.sym} 820 70 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 820 130 0 0 {name=l15 lab=gb}
C {lab_pin.sym} 820 100 0 0 {name=l16 lab=vdd}
T {5 uA into the reference resistor} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RREFB w=0.5e-6 l=161.2692e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l17 lab=gb}
C {lab_pin.sym} 1000 130 0 0 {name=l18 lab=vss}
T {gb = 0.4 vctrl + offset at mid-range} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 100 0 0 {name=CGB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l19 lab=gb}
C {lab_pin.sym} 1100 130 0 0 {name=l20 lab=vss}
T {delta-VBE core, 10 uA PTAT} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MPC1 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 400 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 220 370 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=qa}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vdd}
T {10 uA, matched to MPC2} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPC2 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 400 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 420 370 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
T {PTAT line diode, 20u/2u = 10 uA} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l29 lab=qa}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=qa}
C {lab_pin.sym} 220 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l32 lab=vss}
T {unit device} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=qa}
C {lab_pin.sym} 420 630 0 0 {name=l35 lab=e2}
C {lab_pin.sym} 420 600 0 0 {name=l36 lab=vss}
T {8 units: ln 8} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 600 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 570 570 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 530 600 0 0 {name=l38 lab=qa}
C {lab_pin.sym} 570 630 0 0 {name=l39 lab=e2}
C {lab_pin.sym} 570 600 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 600 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 570 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 680 600 0 0 {name=l42 lab=qa}
C {lab_pin.sym} 720 630 0 0 {name=l43 lab=e2}
C {lab_pin.sym} 720 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 850 600 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 870 570 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 830 600 0 0 {name=l46 lab=qa}
C {lab_pin.sym} 870 630 0 0 {name=l47 lab=e2}
C {lab_pin.sym} 870 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 570 0 0 {name=l49 lab=pb}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=qa}
C {lab_pin.sym} 1020 630 0 0 {name=l51 lab=e2}
C {lab_pin.sym} 1020 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1150 600 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1170 570 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 1130 600 0 0 {name=l54 lab=qa}
C {lab_pin.sym} 1170 630 0 0 {name=l55 lab=e2}
C {lab_pin.sym} 1170 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 600 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 570 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 1280 600 0 0 {name=l58 lab=qa}
C {lab_pin.sym} 1320 630 0 0 {name=l59 lab=e2}
C {lab_pin.sym} 1320 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 600 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1470 570 0 0 {name=l61 lab=pb}
C {lab_pin.sym} 1430 600 0 0 {name=l62 lab=qa}
C {lab_pin.sym} 1470 630 0 0 {name=l63 lab=e2}
C {lab_pin.sym} 1470 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=RPTAT w=2e-6 l=41.1231e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l65 lab=e2}
C {lab_pin.sym} 1700 630 0 0 {name=l66 lab=vss}
T {VT ln8 / 10 uA} 1720 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1850 600 0 0 {name=CPB model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1850 570 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 1850 630 0 0 {name=l68 lab=vss}
T {start-up} 200 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MPSU w=0.5u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.24p ad=0.24p ps=1.96u pd=1.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 900 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 220 870 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 220 930 0 0 {name=l71 lab=su}
C {lab_pin.sym} 220 900 0 0 {name=l72 lab=vdd}
T {weak pull-up, about 1 uA} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNSU1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.48p ad=0.48p ps=2.96u pd=2.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 900 0 0 {name=l73 lab=su}
C {lab_pin.sym} 420 870 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 420 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l76 lab=vss}
T {pulls pb from vdd, on from su at one VT} 440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNSU2 w=16u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=7.68p ad=7.68p ps=33.92u pd=33.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 900 0 0 {name=l77 lab=nptat}
C {lab_pin.sym} 620 870 0 0 {name=l78 lab=su}
C {lab_pin.sym} 620 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l80 lab=vss}
T {2 uA once running, holds su low} 640 850 0 0 0.2 0.2 {}
T {PTAT lines and bias outputs} 200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1100 0 0 {name=MPN w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 1100 0 0 {name=l81 lab=pb}
C {lab_pin.sym} 220 1070 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 220 1130 0 0 {name=l83 lab=nptat}
C {lab_pin.sym} 220 1100 0 0 {name=l84 lab=vdd}
T {10 uA} 240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MNPT w=80u l=2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=38.4p ad=38.4p ps=167.68u pd=167.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 1100 0 0 {name=l85 lab=nptat}
C {lab_pin.sym} 420 1070 0 0 {name=l86 lab=nptat}
C {lab_pin.sym} 420 1130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l88 lab=vss}
T {wide: the emitter sink works from 0.1 V} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MNI0 w=400u l=2u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X as=192p ad=192p ps=838.4u pd=838.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1100 0 0 {name=l89 lab=nptat}
C {lab_pin.sym} 620 1070 0 0 {name=l90 lab=ve}
C {lab_pin.sym} 620 1130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l92 lab=vss}
T {x5: 50 uA interpolator sum, sets 2.5 mA of tail} 640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1100 0 0 {name=MPBUF w=300u l=2u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X as=144p ad=144p ps=628.8u pd=628.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 1100 0 0 {name=l93 lab=pref}
C {lab_pin.sym} 820 1070 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 820 1130 0 0 {name=l95 lab=ib_buf}
C {lab_pin.sym} 820 1100 0 0 {name=l96 lab=vdd}
T {150 uA constant: 30 units of the pref diode's 5 uA} 840 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1100 0 0 {name=MPDET w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1100 0 0 {name=l97 lab=pb}
C {lab_pin.sym} 1020 1070 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1020 1130 0 0 {name=l99 lab=ib_det}
C {lab_pin.sym} 1020 1100 0 0 {name=l100 lab=vdd}
T {10 uA} 1040 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1100 0 0 {name=MPINT w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1100 0 0 {name=l101 lab=pb}
C {lab_pin.sym} 1220 1070 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1220 1130 0 0 {name=l103 lab=ib_int}
C {lab_pin.sym} 1220 1100 0 0 {name=l104 lab=vdd}
T {10 uA} 1240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1100 0 0 {name=MPVCM w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 1100 0 0 {name=l105 lab=pb}
C {lab_pin.sym} 1420 1070 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1420 1130 0 0 {name=l107 lab=ib_vcm}
C {lab_pin.sym} 1420 1100 0 0 {name=l108 lab=vdd}
T {10 uA} 1440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1100 0 0 {name=MPVR w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1100 0 0 {name=l109 lab=pb}
C {lab_pin.sym} 1620 1070 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 1130 0 0 {name=l111 lab=vr}
C {lab_pin.sym} 1620 1100 0 0 {name=l112 lab=vdd}
T {5 uA PTAT} 1640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1100 0 0 {name=RVR w=0.5e-6 l=95.8846e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1070 0 0 {name=l113 lab=vr}
C {lab_pin.sym} 1800 1130 0 0 {name=l114 lab=vss}
T {floor of the chain level, 0.25 V PTAT} 1820 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1100 0 0 {name=CVR model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 0 {name=l115 lab=vr}
C {lab_pin.sym} 1900 1130 0 0 {name=l116 lab=vss}
T {vctrl divider and steering: flipped followers hold xa - xb = ga - gb across RD} 200 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=R1 w=0.5e-6 l=345.8846e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 0 {name=l117 lab=vctrl}
C {lab_pin.sym} 200 1530 0 0 {name=l118 lab=ga}
T {divider 0.4, under 3 uA from vctrl} 220 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=R2 w=0.5e-6 l=230.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1670 0 0 {name=l119 lab=ga}
C {lab_pin.sym} 200 1730 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1700 0 0 {name=CGA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=l121 lab=ga}
C {lab_pin.sym} 300 1730 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=MPOFF w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.92p ad=1.92p ps=8.96u pd=8.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1300 0 0 {name=l123 lab=pref}
C {lab_pin.sym} 320 1270 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 320 1330 0 0 {name=l125 lab=ga}
C {lab_pin.sym} 320 1300 0 0 {name=l126 lab=vdd}
T {lifts ga for follower headroom} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MPTA w=14u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.72p ad=6.72p ps=28.96u pd=28.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 1500 0 0 {name=l127 lab=pref}
C {lab_pin.sym} 420 1470 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 420 1530 0 0 {name=l129 lab=xa}
C {lab_pin.sym} 420 1500 0 0 {name=l130 lab=vdd}
T {7 uA: follower bias plus steering range} 440 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=MPTB w=14u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.72p ad=6.72p ps=28.96u pd=28.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1500 0 0 {name=l131 lab=pref}
C {lab_pin.sym} 620 1470 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 620 1530 0 0 {name=l133 lab=xb}
C {lab_pin.sym} 620 1500 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=MPA w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=40.96u pd=40.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 1700 0 0 {name=l135 lab=ga}
C {lab_pin.sym} 420 1670 0 0 {name=l136 lab=xa}
C {lab_pin.sym} 420 1730 0 0 {name=l137 lab=ya}
C {lab_pin.sym} 420 1700 0 0 {name=l138 lab=xa}
T {follower, own well, 1 uA} 440 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1700 0 0 {name=MPB w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=40.96u pd=40.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1700 0 0 {name=l139 lab=gb}
C {lab_pin.sym} 620 1670 0 0 {name=l140 lab=xb}
C {lab_pin.sym} 620 1730 0 0 {name=l141 lab=yb}
C {lab_pin.sym} 620 1700 0 0 {name=l142 lab=xb}
T {follower, own well, 1 uA} 640 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=RD w=1e-6 l=130.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l143 lab=xa}
C {lab_pin.sym} 800 1630 0 0 {name=l144 lab=xb}
T {2 uA per tap of vctrl} 820 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1900 0 0 {name=MNYA w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.92p ad=1.92p ps=8.96u pd=8.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 1900 0 0 {name=l145 lab=cm}
C {lab_pin.sym} 420 1870 0 0 {name=l146 lab=ya}
C {lab_pin.sym} 420 1930 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 420 1900 0 0 {name=l148 lab=vss}
T {follower bias, trimmed by the level loop} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1900 0 0 {name=MNYB w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.92p ad=1.92p ps=8.96u pd=8.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1900 0 0 {name=l149 lab=cm}
C {lab_pin.sym} 620 1870 0 0 {name=l150 lab=yb}
C {lab_pin.sym} 620 1930 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 620 1900 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1900 0 0 {name=MNXA w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 1900 0 0 {name=l153 lab=ya}
C {lab_pin.sym} 820 1870 0 0 {name=l154 lab=xa}
C {lab_pin.sym} 820 1930 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 1900 0 0 {name=l156 lab=vss}
T {shunt: 0 to 10 uA, l=1u: small ya load} 840 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1900 0 0 {name=MNXB w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1900 0 0 {name=l157 lab=yb}
C {lab_pin.sym} 1020 1870 0 0 {name=l158 lab=xb}
C {lab_pin.sym} 1020 1930 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=l160 lab=vss}
T {shunt: 0 to 10 uA} 1040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1900 0 0 {name=MNOA w=25u l=1u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X as=12p ad=12p ps=52.88u pd=52.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1900 0 0 {name=l161 lab=ya}
C {lab_pin.sym} 1220 1870 0 0 {name=l162 lab=n5}
C {lab_pin.sym} 1220 1930 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1220 1900 0 0 {name=l164 lab=vss}
T {x2.5: right end sink, l=1u for speed} 1240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1900 0 0 {name=MNOB w=25u l=1u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X as=12p ad=12p ps=52.88u pd=52.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 1900 0 0 {name=l165 lab=yb}
C {lab_pin.sym} 1420 1870 0 0 {name=l166 lab=n1}
C {lab_pin.sym} 1420 1930 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1420 1900 0 0 {name=l168 lab=vss}
T {x2.5: left end sink, l=1u for speed} 1440 1850 0 0 0.2 0.2 {}
T {chain: Is into every node, ends sink the total} 200 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2200 0 0 {name=MPS1 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 2200 0 0 {name=l169 lab=pref}
C {lab_pin.sym} 220 2170 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 220 2230 0 0 {name=l171 lab=n1}
C {lab_pin.sym} 220 2200 0 0 {name=l172 lab=vdd}
T {Is = 5 uA} 240 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2350 0 0 {name=CN1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2320 0 0 {name=l173 lab=n1}
C {lab_pin.sym} 300 2380 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 2350 0 0 {name=CE1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2320 0 0 {name=l175 lab=n1}
C {lab_pin.sym} 400 2380 0 0 {name=l176 lab=vss}
T {0.34 pF: the chain level loop bandwidth} 420 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 2450 0 0 {name=RS1 w=0.5e-6 l=32.5962e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 2420 0 0 {name=l177 lab=n1}
C {lab_pin.sym} 350 2480 0 0 {name=l178 lab=n2}
T {Is Rseg = VT / 0.3: width 0.55 tap} 370 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2200 0 0 {name=MPS2 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 2200 0 0 {name=l179 lab=pref}
C {lab_pin.sym} 520 2170 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 520 2230 0 0 {name=l181 lab=n2}
C {lab_pin.sym} 520 2200 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 600 2350 0 0 {name=CN2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 2320 0 0 {name=l183 lab=n2}
C {lab_pin.sym} 600 2380 0 0 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 650 2450 0 0 {name=RS2 w=0.5e-6 l=32.5962e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 2420 0 0 {name=l185 lab=n2}
C {lab_pin.sym} 650 2480 0 0 {name=l186 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2200 0 0 {name=MPS3 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 2200 0 0 {name=l187 lab=pref}
C {lab_pin.sym} 820 2170 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 820 2230 0 0 {name=l189 lab=n3}
C {lab_pin.sym} 820 2200 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 900 2350 0 0 {name=CN3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 2320 0 0 {name=l191 lab=n3}
C {lab_pin.sym} 900 2380 0 0 {name=l192 lab=vss}
C {sg13g2_pr/rppd.sym} 950 2450 0 0 {name=RS3 w=0.5e-6 l=32.5962e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 2420 0 0 {name=l193 lab=n3}
C {lab_pin.sym} 950 2480 0 0 {name=l194 lab=n4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2200 0 0 {name=MPS4 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 2200 0 0 {name=l195 lab=pref}
C {lab_pin.sym} 1120 2170 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 1120 2230 0 0 {name=l197 lab=n4}
C {lab_pin.sym} 1120 2200 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1200 2350 0 0 {name=CN4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 2320 0 0 {name=l199 lab=n4}
C {lab_pin.sym} 1200 2380 0 0 {name=l200 lab=vss}
C {sg13g2_pr/rppd.sym} 1250 2450 0 0 {name=RS4 w=0.5e-6 l=32.5962e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 2420 0 0 {name=l201 lab=n4}
C {lab_pin.sym} 1250 2480 0 0 {name=l202 lab=n5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2200 0 0 {name=MPS5 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 2200 0 0 {name=l203 lab=pref}
C {lab_pin.sym} 1420 2170 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 1420 2230 0 0 {name=l205 lab=n5}
C {lab_pin.sym} 1420 2200 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1500 2350 0 0 {name=CN5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 2320 0 0 {name=l207 lab=n5}
C {lab_pin.sym} 1500 2380 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 2350 0 0 {name=CE5 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2320 0 0 {name=l209 lab=n5}
C {lab_pin.sym} 1600 2380 0 0 {name=l210 lab=vss}
T {end currents, zero at -40 C and about Is/2 at 85 C: the end taps hold harder when hot} 1800 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=MPE1 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2200 0 0 {name=l211 lab=pb}
C {lab_pin.sym} 1820 2170 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 1820 2230 0 0 {name=l213 lab=n1}
C {lab_pin.sym} 1820 2200 0 0 {name=l214 lab=vdd}
T {PTAT part} 1840 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2400 0 0 {name=MNE1 w=1.75u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.84p ad=0.84p ps=4.46u pd=4.46u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2400 0 0 {name=l215 lab=iref}
C {lab_pin.sym} 1820 2370 0 0 {name=l216 lab=n1}
C {lab_pin.sym} 1820 2430 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=l218 lab=vss}
T {constant part} 1840 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2200 0 0 {name=MPE5 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 2200 0 0 {name=l219 lab=pb}
C {lab_pin.sym} 2020 2170 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 2020 2230 0 0 {name=l221 lab=n5}
C {lab_pin.sym} 2020 2200 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2400 0 0 {name=MNE5 w=1.75u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.84p ad=0.84p ps=4.46u pd=4.46u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 2400 0 0 {name=l223 lab=iref}
C {lab_pin.sym} 2020 2370 0 0 {name=l224 lab=n5}
C {lab_pin.sym} 2020 2430 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l226 lab=vss}
T {chain level loop: the lowest of ve, n1 and n5 sits at vr} 200 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2700 0 0 {name=MPCT w=12u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.76p ad=5.76p ps=24.96u pd=24.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 2700 0 0 {name=l227 lab=pref}
C {lab_pin.sym} 220 2670 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 220 2730 0 0 {name=l229 lab=sc}
C {lab_pin.sym} 220 2700 0 0 {name=l230 lab=vdd}
T {6 uA tail} 240 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2650 0 0 {name=RCA w=0.5e-6 l=57.4231e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2620 0 0 {name=l231 lab=sc}
C {lab_pin.sym} 400 2680 0 0 {name=l232 lab=sca}
T {degeneration sets the loop bandwidth} 420 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2650 0 0 {name=RCB w=0.5e-6 l=57.4231e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2620 0 0 {name=l233 lab=sc}
C {lab_pin.sym} 600 2680 0 0 {name=l234 lab=scb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2850 0 0 {name=MPCE w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 2850 0 0 {name=l235 lab=ve}
C {lab_pin.sym} 420 2820 0 0 {name=l236 lab=sca}
C {lab_pin.sym} 420 2880 0 0 {name=l237 lab=cm}
C {lab_pin.sym} 420 2850 0 0 {name=l238 lab=sca}
T {wide: ve sits 0.1 V above the end floor} 440 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2850 0 0 {name=MPCL w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.24p ad=0.24p ps=1.96u pd=1.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 2850 0 0 {name=l239 lab=n1}
C {lab_pin.sym} 620 2820 0 0 {name=l240 lab=sca}
C {lab_pin.sym} 620 2880 0 0 {name=l241 lab=cm}
C {lab_pin.sym} 620 2850 0 0 {name=l242 lab=sca}
T {chain end floor, sink headroom} 640 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2850 0 0 {name=MPCR w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.24p ad=0.24p ps=1.96u pd=1.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 2850 0 0 {name=l243 lab=n5}
C {lab_pin.sym} 820 2820 0 0 {name=l244 lab=sca}
C {lab_pin.sym} 820 2880 0 0 {name=l245 lab=cm}
C {lab_pin.sym} 820 2850 0 0 {name=l246 lab=sca}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2850 0 0 {name=MPCB w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=41.92u pd=41.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2850 0 0 {name=l247 lab=vr}
C {lab_pin.sym} 1020 2820 0 0 {name=l248 lab=scb}
C {lab_pin.sym} 1020 2880 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1020 2850 0 0 {name=l250 lab=scb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2850 0 0 {name=MNCD w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.84p ad=3.84p ps=16.96u pd=16.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 2850 0 0 {name=l251 lab=cm}
C {lab_pin.sym} 1220 2820 0 0 {name=l252 lab=cm}
C {lab_pin.sym} 1220 2880 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1220 2850 0 0 {name=l254 lab=vss}
T {2 uA nominal, mirrored into the follower bias} 1240 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2850 0 0 {name=CCM model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2820 0 0 {name=l255 lab=cm}
C {lab_pin.sym} 1400 2880 0 0 {name=l256 lab=vss}
T {loop compensation} 1420 2800 0 0 0.2 0.2 {}
T {interpolator, collector cascodes and tail mirrors} 200 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 3500 0 0 {name=QI1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 3470 0 0 {name=l257 lab=c1}
C {lab_pin.sym} 180 3500 0 0 {name=l258 lab=n1}
C {lab_pin.sym} 220 3530 0 0 {name=l259 lab=ve}
C {lab_pin.sym} 220 3500 0 0 {name=l260 lab=vss}
T {Nx=4: lower VBE keeps bases near collectors} 240 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3300 0 0 {name=MNC1 w=100u l=0.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=48p ad=48p ps=209.6u pd=209.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 3300 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 220 3270 0 0 {name=l262 lab=d1}
C {lab_pin.sym} 220 3330 0 0 {name=l263 lab=c1}
C {lab_pin.sym} 220 3300 0 0 {name=l264 lab=vss}
T {cascode, wide: low VGS keeps Vbc under 0.3 V} 240 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3100 0 0 {name=MPD1 w=250u l=0.5u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X as=120p ad=120p ps=524u pd=524u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 3100 0 0 {name=l265 lab=d1}
C {lab_pin.sym} 220 3070 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 220 3130 0 0 {name=l267 lab=d1}
C {lab_pin.sym} 220 3100 0 0 {name=l268 lab=vdd}
T {50 uA peak, wide: low VSG leaves collector headroom} 240 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3700 0 0 {name=MPM1 w=500u l=0.5u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X as=240p ad=240p ps=1048u pd=1048u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 3700 0 0 {name=l269 lab=d1}
C {lab_pin.sym} 320 3670 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 320 3730 0 0 {name=l271 lab=m1}
C {lab_pin.sym} 320 3700 0 0 {name=l272 lab=vdd}
T {x2: 100 uA peak per tap} 340 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3900 0 0 {name=MND1 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=19.2p ad=19.2p ps=83.84u pd=83.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 3900 0 0 {name=l273 lab=m1}
C {lab_pin.sym} 220 3870 0 0 {name=l274 lab=m1}
C {lab_pin.sym} 220 3930 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 220 3900 0 0 {name=l276 lab=vss}
T {100 uA diode, area for matching} 240 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4100 0 0 {name=MNT1 w=1000u l=1u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X as=480p ad=480p ps=2096u pd=2096u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 4100 0 0 {name=l277 lab=m1}
C {lab_pin.sym} 320 4070 0 0 {name=l278 lab=tail1}
C {lab_pin.sym} 320 4130 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 320 4100 0 0 {name=l280 lab=vss}
T {x25: Vdsat under 0.2 V at 2.5 mA} 340 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 3500 0 0 {name=QI2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 520 3470 0 0 {name=l281 lab=c2}
C {lab_pin.sym} 480 3500 0 0 {name=l282 lab=n2}
C {lab_pin.sym} 520 3530 0 0 {name=l283 lab=ve}
C {lab_pin.sym} 520 3500 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3300 0 0 {name=MNC2 w=100u l=0.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=48p ad=48p ps=209.6u pd=209.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 3300 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 520 3270 0 0 {name=l286 lab=d2}
C {lab_pin.sym} 520 3330 0 0 {name=l287 lab=c2}
C {lab_pin.sym} 520 3300 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3100 0 0 {name=MPD2 w=250u l=0.5u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X as=120p ad=120p ps=524u pd=524u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 3100 0 0 {name=l289 lab=d2}
C {lab_pin.sym} 520 3070 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 520 3130 0 0 {name=l291 lab=d2}
C {lab_pin.sym} 520 3100 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3700 0 0 {name=MPM2 w=500u l=0.5u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X as=240p ad=240p ps=1048u pd=1048u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 3700 0 0 {name=l293 lab=d2}
C {lab_pin.sym} 620 3670 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 620 3730 0 0 {name=l295 lab=m2}
C {lab_pin.sym} 620 3700 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3900 0 0 {name=MND2 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=19.2p ad=19.2p ps=83.84u pd=83.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 3900 0 0 {name=l297 lab=m2}
C {lab_pin.sym} 520 3870 0 0 {name=l298 lab=m2}
C {lab_pin.sym} 520 3930 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 520 3900 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4100 0 0 {name=MNT2 w=1000u l=1u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X as=480p ad=480p ps=2096u pd=2096u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 4100 0 0 {name=l301 lab=m2}
C {lab_pin.sym} 620 4070 0 0 {name=l302 lab=tail2}
C {lab_pin.sym} 620 4130 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 620 4100 0 0 {name=l304 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 3500 0 0 {name=QI3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 3470 0 0 {name=l305 lab=c3}
C {lab_pin.sym} 780 3500 0 0 {name=l306 lab=n3}
C {lab_pin.sym} 820 3530 0 0 {name=l307 lab=ve}
C {lab_pin.sym} 820 3500 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3300 0 0 {name=MNC3 w=100u l=0.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=48p ad=48p ps=209.6u pd=209.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 3300 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 820 3270 0 0 {name=l310 lab=d3}
C {lab_pin.sym} 820 3330 0 0 {name=l311 lab=c3}
C {lab_pin.sym} 820 3300 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3100 0 0 {name=MPD3 w=250u l=0.5u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X as=120p ad=120p ps=524u pd=524u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 3100 0 0 {name=l313 lab=d3}
C {lab_pin.sym} 820 3070 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 820 3130 0 0 {name=l315 lab=d3}
C {lab_pin.sym} 820 3100 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3700 0 0 {name=MPM3 w=500u l=0.5u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X as=240p ad=240p ps=1048u pd=1048u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 3700 0 0 {name=l317 lab=d3}
C {lab_pin.sym} 920 3670 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 920 3730 0 0 {name=l319 lab=m3}
C {lab_pin.sym} 920 3700 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3900 0 0 {name=MND3 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=19.2p ad=19.2p ps=83.84u pd=83.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 3900 0 0 {name=l321 lab=m3}
C {lab_pin.sym} 820 3870 0 0 {name=l322 lab=m3}
C {lab_pin.sym} 820 3930 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 820 3900 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4100 0 0 {name=MNT3 w=1000u l=1u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X as=480p ad=480p ps=2096u pd=2096u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 4100 0 0 {name=l325 lab=m3}
C {lab_pin.sym} 920 4070 0 0 {name=l326 lab=tail3}
C {lab_pin.sym} 920 4130 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 920 4100 0 0 {name=l328 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 3500 0 0 {name=QI4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1120 3470 0 0 {name=l329 lab=c4}
C {lab_pin.sym} 1080 3500 0 0 {name=l330 lab=n4}
C {lab_pin.sym} 1120 3530 0 0 {name=l331 lab=ve}
C {lab_pin.sym} 1120 3500 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3300 0 0 {name=MNC4 w=100u l=0.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=48p ad=48p ps=209.6u pd=209.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 3300 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1120 3270 0 0 {name=l334 lab=d4}
C {lab_pin.sym} 1120 3330 0 0 {name=l335 lab=c4}
C {lab_pin.sym} 1120 3300 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3100 0 0 {name=MPD4 w=250u l=0.5u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X as=120p ad=120p ps=524u pd=524u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 3100 0 0 {name=l337 lab=d4}
C {lab_pin.sym} 1120 3070 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 1120 3130 0 0 {name=l339 lab=d4}
C {lab_pin.sym} 1120 3100 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3700 0 0 {name=MPM4 w=500u l=0.5u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X as=240p ad=240p ps=1048u pd=1048u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 3700 0 0 {name=l341 lab=d4}
C {lab_pin.sym} 1220 3670 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 1220 3730 0 0 {name=l343 lab=m4}
C {lab_pin.sym} 1220 3700 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3900 0 0 {name=MND4 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=19.2p ad=19.2p ps=83.84u pd=83.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 3900 0 0 {name=l345 lab=m4}
C {lab_pin.sym} 1120 3870 0 0 {name=l346 lab=m4}
C {lab_pin.sym} 1120 3930 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 1120 3900 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4100 0 0 {name=MNT4 w=1000u l=1u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X as=480p ad=480p ps=2096u pd=2096u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 4100 0 0 {name=l349 lab=m4}
C {lab_pin.sym} 1220 4070 0 0 {name=l350 lab=tail4}
C {lab_pin.sym} 1220 4130 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1220 4100 0 0 {name=l352 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 3500 0 0 {name=QI5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1420 3470 0 0 {name=l353 lab=c5}
C {lab_pin.sym} 1380 3500 0 0 {name=l354 lab=n5}
C {lab_pin.sym} 1420 3530 0 0 {name=l355 lab=ve}
C {lab_pin.sym} 1420 3500 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3300 0 0 {name=MNC5 w=100u l=0.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=48p ad=48p ps=209.6u pd=209.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 3300 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1420 3270 0 0 {name=l358 lab=d5}
C {lab_pin.sym} 1420 3330 0 0 {name=l359 lab=c5}
C {lab_pin.sym} 1420 3300 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3100 0 0 {name=MPD5 w=250u l=0.5u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X as=120p ad=120p ps=524u pd=524u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 3100 0 0 {name=l361 lab=d5}
C {lab_pin.sym} 1420 3070 0 0 {name=l362 lab=vdd}
C {lab_pin.sym} 1420 3130 0 0 {name=l363 lab=d5}
C {lab_pin.sym} 1420 3100 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3700 0 0 {name=MPM5 w=500u l=0.5u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X as=240p ad=240p ps=1048u pd=1048u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 3700 0 0 {name=l365 lab=d5}
C {lab_pin.sym} 1520 3670 0 0 {name=l366 lab=vdd}
C {lab_pin.sym} 1520 3730 0 0 {name=l367 lab=m5}
C {lab_pin.sym} 1520 3700 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3900 0 0 {name=MND5 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=19.2p ad=19.2p ps=83.84u pd=83.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 3900 0 0 {name=l369 lab=m5}
C {lab_pin.sym} 1420 3870 0 0 {name=l370 lab=m5}
C {lab_pin.sym} 1420 3930 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 1420 3900 0 0 {name=l372 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4100 0 0 {name=MNT5 w=1000u l=1u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X as=480p ad=480p ps=2096u pd=2096u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 4100 0 0 {name=l373 lab=m5}
C {lab_pin.sym} 1520 4070 0 0 {name=l374 lab=tail5}
C {lab_pin.sym} 1520 4130 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1520 4100 0 0 {name=l376 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 3500 0 0 {name=CVE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 3470 0 0 {name=l377 lab=ve}
C {lab_pin.sym} 1800 3530 0 0 {name=l378 lab=vss}
T {tail floors: 1 uA PTAT keeps every gm pair biased} 200 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4400 0 0 {name=MNF1 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.84p ad=3.84p ps=16.96u pd=16.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 4400 0 0 {name=l700 lab=nptat}
C {lab_pin.sym} 220 4370 0 0 {name=l701 lab=tail1}
C {lab_pin.sym} 220 4430 0 0 {name=l702 lab=vss}
C {lab_pin.sym} 220 4400 0 0 {name=l703 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4400 0 0 {name=MNF2 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.84p ad=3.84p ps=16.96u pd=16.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 4400 0 0 {name=l704 lab=nptat}
C {lab_pin.sym} 520 4370 0 0 {name=l705 lab=tail2}
C {lab_pin.sym} 520 4430 0 0 {name=l706 lab=vss}
C {lab_pin.sym} 520 4400 0 0 {name=l707 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4400 0 0 {name=MNF3 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.84p ad=3.84p ps=16.96u pd=16.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 4400 0 0 {name=l708 lab=nptat}
C {lab_pin.sym} 820 4370 0 0 {name=l709 lab=tail3}
C {lab_pin.sym} 820 4430 0 0 {name=l710 lab=vss}
C {lab_pin.sym} 820 4400 0 0 {name=l711 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4400 0 0 {name=MNF4 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.84p ad=3.84p ps=16.96u pd=16.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 4400 0 0 {name=l712 lab=nptat}
C {lab_pin.sym} 1120 4370 0 0 {name=l713 lab=tail4}
C {lab_pin.sym} 1120 4430 0 0 {name=l714 lab=vss}
C {lab_pin.sym} 1120 4400 0 0 {name=l715 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 4400 0 0 {name=MNF5 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.84p ad=3.84p ps=16.96u pd=16.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 4400 0 0 {name=l716 lab=nptat}
C {lab_pin.sym} 1420 4370 0 0 {name=l717 lab=tail5}
C {lab_pin.sym} 1420 4430 0 0 {name=l718 lab=vss}
C {lab_pin.sym} 1420 4400 0 0 {name=l719 lab=vss}
