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
T {twelve units a side: the kit spreads Is by 10 % per instance} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 0 {name=l1001 lab=x}
C {lab_pin.sym} 180 300 0 0 {name=l1002 lab=detp}
C {lab_pin.sym} 220 330 0 0 {name=l1003 lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l1004 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 0 {name=l1005 lab=x}
C {lab_pin.sym} 380 300 0 0 {name=l1006 lab=detp}
C {lab_pin.sym} 420 330 0 0 {name=l1007 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l1008 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 0 {name=l1009 lab=x}
C {lab_pin.sym} 580 300 0 0 {name=l1010 lab=detp}
C {lab_pin.sym} 620 330 0 0 {name=l1011 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l1012 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 0 {name=l1013 lab=x}
C {lab_pin.sym} 780 300 0 0 {name=l1014 lab=detp}
C {lab_pin.sym} 820 330 0 0 {name=l1015 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l1016 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 270 0 0 {name=l1017 lab=x}
C {lab_pin.sym} 980 300 0 0 {name=l1018 lab=detp}
C {lab_pin.sym} 1020 330 0 0 {name=l1019 lab=tail}
C {lab_pin.sym} 1020 300 0 0 {name=l1020 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 270 0 0 {name=l1021 lab=x}
C {lab_pin.sym} 1180 300 0 0 {name=l1022 lab=detp}
C {lab_pin.sym} 1220 330 0 0 {name=l1023 lab=tail}
C {lab_pin.sym} 1220 300 0 0 {name=l1024 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=QP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 270 0 0 {name=l1025 lab=x}
C {lab_pin.sym} 1380 300 0 0 {name=l1026 lab=detp}
C {lab_pin.sym} 1420 330 0 0 {name=l1027 lab=tail}
C {lab_pin.sym} 1420 300 0 0 {name=l1028 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 270 0 0 {name=l1029 lab=x}
C {lab_pin.sym} 1580 300 0 0 {name=l1030 lab=detp}
C {lab_pin.sym} 1620 330 0 0 {name=l1031 lab=tail}
C {lab_pin.sym} 1620 300 0 0 {name=l1032 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 300 0 0 {name=QP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 270 0 0 {name=l1033 lab=x}
C {lab_pin.sym} 1780 300 0 0 {name=l1034 lab=detp}
C {lab_pin.sym} 1820 330 0 0 {name=l1035 lab=tail}
C {lab_pin.sym} 1820 300 0 0 {name=l1036 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QP9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 270 0 0 {name=l1037 lab=x}
C {lab_pin.sym} 1980 300 0 0 {name=l1038 lab=detp}
C {lab_pin.sym} 2020 330 0 0 {name=l1039 lab=tail}
C {lab_pin.sym} 2020 300 0 0 {name=l1040 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 300 0 0 {name=QP10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 270 0 0 {name=l1041 lab=x}
C {lab_pin.sym} 2180 300 0 0 {name=l1042 lab=detp}
C {lab_pin.sym} 2220 330 0 0 {name=l1043 lab=tail}
C {lab_pin.sym} 2220 300 0 0 {name=l1044 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=QP11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 270 0 0 {name=l1045 lab=x}
C {lab_pin.sym} 2380 300 0 0 {name=l1046 lab=detp}
C {lab_pin.sym} 2420 330 0 0 {name=l1047 lab=tail}
C {lab_pin.sym} 2420 300 0 0 {name=l1048 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 420 0 0 {name=QN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 390 0 0 {name=l1049 lab=mir}
C {lab_pin.sym} 180 420 0 0 {name=l1050 lab=detn}
C {lab_pin.sym} 220 450 0 0 {name=l1051 lab=tail}
C {lab_pin.sym} 220 420 0 0 {name=l1052 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 420 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 390 0 0 {name=l1053 lab=mir}
C {lab_pin.sym} 380 420 0 0 {name=l1054 lab=detn}
C {lab_pin.sym} 420 450 0 0 {name=l1055 lab=tail}
C {lab_pin.sym} 420 420 0 0 {name=l1056 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 420 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 390 0 0 {name=l1057 lab=mir}
C {lab_pin.sym} 580 420 0 0 {name=l1058 lab=detn}
C {lab_pin.sym} 620 450 0 0 {name=l1059 lab=tail}
C {lab_pin.sym} 620 420 0 0 {name=l1060 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 420 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 390 0 0 {name=l1061 lab=mir}
C {lab_pin.sym} 780 420 0 0 {name=l1062 lab=detn}
C {lab_pin.sym} 820 450 0 0 {name=l1063 lab=tail}
C {lab_pin.sym} 820 420 0 0 {name=l1064 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 420 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 390 0 0 {name=l1065 lab=mir}
C {lab_pin.sym} 980 420 0 0 {name=l1066 lab=detn}
C {lab_pin.sym} 1020 450 0 0 {name=l1067 lab=tail}
C {lab_pin.sym} 1020 420 0 0 {name=l1068 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 420 0 0 {name=QN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 390 0 0 {name=l1069 lab=mir}
C {lab_pin.sym} 1180 420 0 0 {name=l1070 lab=detn}
C {lab_pin.sym} 1220 450 0 0 {name=l1071 lab=tail}
C {lab_pin.sym} 1220 420 0 0 {name=l1072 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 420 0 0 {name=QN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 390 0 0 {name=l1073 lab=mir}
C {lab_pin.sym} 1380 420 0 0 {name=l1074 lab=detn}
C {lab_pin.sym} 1420 450 0 0 {name=l1075 lab=tail}
C {lab_pin.sym} 1420 420 0 0 {name=l1076 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 420 0 0 {name=QN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 390 0 0 {name=l1077 lab=mir}
C {lab_pin.sym} 1580 420 0 0 {name=l1078 lab=detn}
C {lab_pin.sym} 1620 450 0 0 {name=l1079 lab=tail}
C {lab_pin.sym} 1620 420 0 0 {name=l1080 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 420 0 0 {name=QN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 390 0 0 {name=l1081 lab=mir}
C {lab_pin.sym} 1780 420 0 0 {name=l1082 lab=detn}
C {lab_pin.sym} 1820 450 0 0 {name=l1083 lab=tail}
C {lab_pin.sym} 1820 420 0 0 {name=l1084 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 420 0 0 {name=QN9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 390 0 0 {name=l1085 lab=mir}
C {lab_pin.sym} 1980 420 0 0 {name=l1086 lab=detn}
C {lab_pin.sym} 2020 450 0 0 {name=l1087 lab=tail}
C {lab_pin.sym} 2020 420 0 0 {name=l1088 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 420 0 0 {name=QN10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 390 0 0 {name=l1089 lab=mir}
C {lab_pin.sym} 2180 420 0 0 {name=l1090 lab=detn}
C {lab_pin.sym} 2220 450 0 0 {name=l1091 lab=tail}
C {lab_pin.sym} 2220 420 0 0 {name=l1092 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 420 0 0 {name=QN11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 390 0 0 {name=l1093 lab=mir}
C {lab_pin.sym} 2380 420 0 0 {name=l1094 lab=detn}
C {lab_pin.sym} 2420 450 0 0 {name=l1095 lab=tail}
C {lab_pin.sym} 2420 420 0 0 {name=l1096 lab=vss}
T {mirror load} 200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MLD model=sg13_hv_pmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=mir}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=mir}
C {lab_pin.sym} 220 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vdd}
T {W/L 10: x sits one low Vsg below vdd, 160 um2 for matching} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MLX model=sg13_hv_pmos spiceprefix=X w=40u l=4u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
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
T {agc_en low: sink and clamp threshold off} 640 840 0 0 0.2 0.2 {}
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
T {windup clamp: only the current that MR cannot supply to MTH reaches MCD, so the clamp is idle while MO conducts} 200 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MR model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 0 {name=l2001 lab=vdd}
C {lab_pin.sym} 180 1800 0 0 {name=l2002 lab=x}
C {lab_pin.sym} 220 1830 0 0 {name=l2003 lab=dlow}
C {lab_pin.sym} 220 1800 0 0 {name=l2004 lab=vdd}
T {one MO unit: dlow stays near vdd while MO carries over 16 uA} 240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MTH model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=2 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1770 0 0 {name=l2011 lab=dlow}
C {lab_pin.sym} 380 1800 0 0 {name=l2012 lab=ibias}
C {lab_pin.sym} 420 1830 0 0 {name=l2013 lab=ksrc}
C {lab_pin.sym} 420 1800 0 0 {name=l2014 lab=vss}
T {4 uA threshold, off with the sink} 440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=MCD model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1770 0 0 {name=l2021 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l2022 lab=dlow}
C {lab_pin.sym} 620 1830 0 0 {name=l2023 lab=dlow}
C {lab_pin.sym} 620 1800 0 0 {name=l2024 lab=vdd}
T {takes what MR cannot supply} 640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MCM model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=2 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1770 0 0 {name=l2031 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l2032 lab=dlow}
C {lab_pin.sym} 820 1830 0 0 {name=l2033 lab=clamp}
C {lab_pin.sym} 820 1800 0 0 {name=l2034 lab=vdd}
T {x2} 840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1800 0 0 {name=MCN model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1770 0 0 {name=l2041 lab=clamp}
C {lab_pin.sym} 980 1800 0 0 {name=l2042 lab=clamp}
C {lab_pin.sym} 1020 1830 0 0 {name=l2043 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l2044 lab=vss}
T {clamp mirror input} 1040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=10 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1770 0 0 {name=l2051 lab=x}
C {lab_pin.sym} 1180 1800 0 0 {name=l2052 lab=clamp}
C {lab_pin.sym} 1220 1830 0 0 {name=l2053 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l2054 lab=vss}
T {x10: sinks the fast tail with MO near 13 uA} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l87 lab=dlow}
C {lab_pin.sym} 1200 1530 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1800 0 0 {name=MCK model=sg13_hv_nmos spiceprefix=X w=1u l=8u ng=1 m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1770 0 0 {name=l2061 lab=clamp}
C {lab_pin.sym} 1380 1800 0 0 {name=l2062 lab=ibias}
C {lab_pin.sym} 1420 1830 0 0 {name=l2063 lab=vss}
C {lab_pin.sym} 1420 1800 0 0 {name=l2064 lab=vss}
T {0.13 uA: holds the clamp gate at vss while idle} 1440 1740 0 0 0.2 0.2 {}
