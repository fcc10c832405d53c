v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=detp}
C {iopin.sym} 0 40 0 0 {name=p2 lab=detn}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vctrl}
C {iopin.sym} 0 120 0 0 {name=p4 lab=fast}
C {iopin.sym} 0 160 0 0 {name=p5 lab=agc_en}
C {iopin.sym} 0 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vss}
T {bias: 2 uA units} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB0 model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=5 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {10 uA PTAT in five units} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MTS model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {slow tail 2 uA} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MTF model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=9 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tfast}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {fast adds 18 uA: 20 uA, ratio 10} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSF model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=fast}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=tfast}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
T {fast switch} 840 -60 0 0 0.2 0.2 {}
T {input pair, undegenerated: gm and slew both follow the tail} 200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=x}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=detp}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {four units a side for offset} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=x}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=detp}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=x}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=detp}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=x}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=detp}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=mir}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=detn}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=mir}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=detn}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 270 0 0 {name=l41 lab=mir}
C {lab_pin.sym} 1380 300 0 0 {name=l42 lab=detn}
C {lab_pin.sym} 1420 330 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 1420 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 270 0 0 {name=l45 lab=mir}
C {lab_pin.sym} 1580 300 0 0 {name=l46 lab=detn}
C {lab_pin.sym} 1620 330 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 1620 300 0 0 {name=l48 lab=vss}
T {mirror load} 200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MLD model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=mir}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=mir}
C {lab_pin.sym} 220 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vdd}
T {W/L 10: x sits one low Vsg below vdd} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MLX model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=x}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=mir}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
T {output stage: sources and sinks 40 uA} 200 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MO model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 930 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 180 900 0 0 {name=l58 lab=x}
C {lab_pin.sym} 220 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l60 lab=vdd}
T {4 x mirror: x balanced at 40 uA} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=20 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 870 0 0 {name=l61 lab=vctrl}
C {lab_pin.sym} 380 900 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 420 930 0 0 {name=l63 lab=ksrc}
C {lab_pin.sym} 420 900 0 0 {name=l64 lab=vss}
T {40 uA sink} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MKE model=sg13_hv_nmos spiceprefix=X w=20u l=0.5u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 870 0 0 {name=l65 lab=ksrc}
C {lab_pin.sym} 580 900 0 0 {name=l66 lab=agc_en}
C {lab_pin.sym} 620 930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l68 lab=vss}
T {agc_en low: sink off} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MXE model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 930 0 0 {name=l69 lab=x}
C {lab_pin.sym} 780 900 0 0 {name=l70 lab=agc_en}
C {lab_pin.sym} 820 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l72 lab=vdd}
T {agc_en low: x to vdd, MO off. Long: leakage at 85 C would offset slow mode} 840 840 0 0 0.2 0.2 {}
T {Miller network} 200 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RZ w=1u l=17.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 200 1230 0 0 {name=l74 lab=z}
T {moves the right-half-plane zero} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CM model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l75 lab=z}
C {lab_pin.sym} 400 1230 0 0 {name=l76 lab=x}
T {10 pF: 20 uA slews 2 V/us} 440 1140 0 0 0.2 0.2 {}
T {wire loads} 200 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l77 lab=x}
C {lab_pin.sym} 200 1530 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l79 lab=mir}
C {lab_pin.sym} 400 1530 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 600 1530 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l83 lab=vctrl}
C {lab_pin.sym} 800 1530 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l85 lab=z}
C {lab_pin.sym} 1000 1530 0 0 {name=l86 lab=vss}
