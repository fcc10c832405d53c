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
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=tsw}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {slow tail 2 uA} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MTF model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=9 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tsw}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=gf}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {fast adds 18 uA: 20 uA, ratio 10. Switched at its gate, so no channel charge reaches the tail} 640 -60 0 0 0.2 0.2 {}
T {input pair, undegenerated: gm and slew both follow the tail} 200 180 0 0 0.2 0.2 {}
T {24 units a side: the kit spreads Is by 10 % per instance, and the pair's offset sets the level} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 0 {name=l3001 lab=x}
C {lab_pin.sym} 180 300 0 0 {name=l3002 lab=detp}
C {lab_pin.sym} 220 330 0 0 {name=l3003 lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l3004 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 0 {name=l3005 lab=x}
C {lab_pin.sym} 380 300 0 0 {name=l3006 lab=detp}
C {lab_pin.sym} 420 330 0 0 {name=l3007 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l3008 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 0 {name=l3009 lab=x}
C {lab_pin.sym} 580 300 0 0 {name=l3010 lab=detp}
C {lab_pin.sym} 620 330 0 0 {name=l3011 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l3012 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 0 {name=l3013 lab=x}
C {lab_pin.sym} 780 300 0 0 {name=l3014 lab=detp}
C {lab_pin.sym} 820 330 0 0 {name=l3015 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l3016 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 270 0 0 {name=l3017 lab=x}
C {lab_pin.sym} 980 300 0 0 {name=l3018 lab=detp}
C {lab_pin.sym} 1020 330 0 0 {name=l3019 lab=tail}
C {lab_pin.sym} 1020 300 0 0 {name=l3020 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 270 0 0 {name=l3021 lab=x}
C {lab_pin.sym} 1180 300 0 0 {name=l3022 lab=detp}
C {lab_pin.sym} 1220 330 0 0 {name=l3023 lab=tail}
C {lab_pin.sym} 1220 300 0 0 {name=l3024 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=QP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 270 0 0 {name=l3025 lab=x}
C {lab_pin.sym} 1380 300 0 0 {name=l3026 lab=detp}
C {lab_pin.sym} 1420 330 0 0 {name=l3027 lab=tail}
C {lab_pin.sym} 1420 300 0 0 {name=l3028 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 270 0 0 {name=l3029 lab=x}
C {lab_pin.sym} 1580 300 0 0 {name=l3030 lab=detp}
C {lab_pin.sym} 1620 330 0 0 {name=l3031 lab=tail}
C {lab_pin.sym} 1620 300 0 0 {name=l3032 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 300 0 0 {name=QP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 270 0 0 {name=l3033 lab=x}
C {lab_pin.sym} 1780 300 0 0 {name=l3034 lab=detp}
C {lab_pin.sym} 1820 330 0 0 {name=l3035 lab=tail}
C {lab_pin.sym} 1820 300 0 0 {name=l3036 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QP9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 270 0 0 {name=l3037 lab=x}
C {lab_pin.sym} 1980 300 0 0 {name=l3038 lab=detp}
C {lab_pin.sym} 2020 330 0 0 {name=l3039 lab=tail}
C {lab_pin.sym} 2020 300 0 0 {name=l3040 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 300 0 0 {name=QP10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 270 0 0 {name=l3041 lab=x}
C {lab_pin.sym} 2180 300 0 0 {name=l3042 lab=detp}
C {lab_pin.sym} 2220 330 0 0 {name=l3043 lab=tail}
C {lab_pin.sym} 2220 300 0 0 {name=l3044 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=QP11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 270 0 0 {name=l3045 lab=x}
C {lab_pin.sym} 2380 300 0 0 {name=l3046 lab=detp}
C {lab_pin.sym} 2420 330 0 0 {name=l3047 lab=tail}
C {lab_pin.sym} 2420 300 0 0 {name=l3048 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 300 0 0 {name=QP12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 270 0 0 {name=l3049 lab=x}
C {lab_pin.sym} 2580 300 0 0 {name=l3050 lab=detp}
C {lab_pin.sym} 2620 330 0 0 {name=l3051 lab=tail}
C {lab_pin.sym} 2620 300 0 0 {name=l3052 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 300 0 0 {name=QP13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 270 0 0 {name=l3053 lab=x}
C {lab_pin.sym} 2780 300 0 0 {name=l3054 lab=detp}
C {lab_pin.sym} 2820 330 0 0 {name=l3055 lab=tail}
C {lab_pin.sym} 2820 300 0 0 {name=l3056 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 300 0 0 {name=QP14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 270 0 0 {name=l3057 lab=x}
C {lab_pin.sym} 2980 300 0 0 {name=l3058 lab=detp}
C {lab_pin.sym} 3020 330 0 0 {name=l3059 lab=tail}
C {lab_pin.sym} 3020 300 0 0 {name=l3060 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 300 0 0 {name=QP15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 270 0 0 {name=l3061 lab=x}
C {lab_pin.sym} 3180 300 0 0 {name=l3062 lab=detp}
C {lab_pin.sym} 3220 330 0 0 {name=l3063 lab=tail}
C {lab_pin.sym} 3220 300 0 0 {name=l3064 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 300 0 0 {name=QP16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 270 0 0 {name=l3065 lab=x}
C {lab_pin.sym} 3380 300 0 0 {name=l3066 lab=detp}
C {lab_pin.sym} 3420 330 0 0 {name=l3067 lab=tail}
C {lab_pin.sym} 3420 300 0 0 {name=l3068 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 300 0 0 {name=QP17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 270 0 0 {name=l3069 lab=x}
C {lab_pin.sym} 3580 300 0 0 {name=l3070 lab=detp}
C {lab_pin.sym} 3620 330 0 0 {name=l3071 lab=tail}
C {lab_pin.sym} 3620 300 0 0 {name=l3072 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 300 0 0 {name=QP18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 270 0 0 {name=l3073 lab=x}
C {lab_pin.sym} 3780 300 0 0 {name=l3074 lab=detp}
C {lab_pin.sym} 3820 330 0 0 {name=l3075 lab=tail}
C {lab_pin.sym} 3820 300 0 0 {name=l3076 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 300 0 0 {name=QP19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 270 0 0 {name=l3077 lab=x}
C {lab_pin.sym} 3980 300 0 0 {name=l3078 lab=detp}
C {lab_pin.sym} 4020 330 0 0 {name=l3079 lab=tail}
C {lab_pin.sym} 4020 300 0 0 {name=l3080 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 300 0 0 {name=QP20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 270 0 0 {name=l3081 lab=x}
C {lab_pin.sym} 4180 300 0 0 {name=l3082 lab=detp}
C {lab_pin.sym} 4220 330 0 0 {name=l3083 lab=tail}
C {lab_pin.sym} 4220 300 0 0 {name=l3084 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 300 0 0 {name=QP21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 270 0 0 {name=l3085 lab=x}
C {lab_pin.sym} 4380 300 0 0 {name=l3086 lab=detp}
C {lab_pin.sym} 4420 330 0 0 {name=l3087 lab=tail}
C {lab_pin.sym} 4420 300 0 0 {name=l3088 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4600 300 0 0 {name=QP22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4620 270 0 0 {name=l3089 lab=x}
C {lab_pin.sym} 4580 300 0 0 {name=l3090 lab=detp}
C {lab_pin.sym} 4620 330 0 0 {name=l3091 lab=tail}
C {lab_pin.sym} 4620 300 0 0 {name=l3092 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4800 300 0 0 {name=QP23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 270 0 0 {name=l3093 lab=x}
C {lab_pin.sym} 4780 300 0 0 {name=l3094 lab=detp}
C {lab_pin.sym} 4820 330 0 0 {name=l3095 lab=tail}
C {lab_pin.sym} 4820 300 0 0 {name=l3096 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 420 0 0 {name=QN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 390 0 0 {name=l3097 lab=mir}
C {lab_pin.sym} 180 420 0 0 {name=l3098 lab=detn}
C {lab_pin.sym} 220 450 0 0 {name=l3099 lab=tail}
C {lab_pin.sym} 220 420 0 0 {name=l3100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 420 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 390 0 0 {name=l3101 lab=mir}
C {lab_pin.sym} 380 420 0 0 {name=l3102 lab=detn}
C {lab_pin.sym} 420 450 0 0 {name=l3103 lab=tail}
C {lab_pin.sym} 420 420 0 0 {name=l3104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 420 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 390 0 0 {name=l3105 lab=mir}
C {lab_pin.sym} 580 420 0 0 {name=l3106 lab=detn}
C {lab_pin.sym} 620 450 0 0 {name=l3107 lab=tail}
C {lab_pin.sym} 620 420 0 0 {name=l3108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 420 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 390 0 0 {name=l3109 lab=mir}
C {lab_pin.sym} 780 420 0 0 {name=l3110 lab=detn}
C {lab_pin.sym} 820 450 0 0 {name=l3111 lab=tail}
C {lab_pin.sym} 820 420 0 0 {name=l3112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 420 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 390 0 0 {name=l3113 lab=mir}
C {lab_pin.sym} 980 420 0 0 {name=l3114 lab=detn}
C {lab_pin.sym} 1020 450 0 0 {name=l3115 lab=tail}
C {lab_pin.sym} 1020 420 0 0 {name=l3116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 420 0 0 {name=QN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 390 0 0 {name=l3117 lab=mir}
C {lab_pin.sym} 1180 420 0 0 {name=l3118 lab=detn}
C {lab_pin.sym} 1220 450 0 0 {name=l3119 lab=tail}
C {lab_pin.sym} 1220 420 0 0 {name=l3120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 420 0 0 {name=QN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 390 0 0 {name=l3121 lab=mir}
C {lab_pin.sym} 1380 420 0 0 {name=l3122 lab=detn}
C {lab_pin.sym} 1420 450 0 0 {name=l3123 lab=tail}
C {lab_pin.sym} 1420 420 0 0 {name=l3124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 420 0 0 {name=QN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 390 0 0 {name=l3125 lab=mir}
C {lab_pin.sym} 1580 420 0 0 {name=l3126 lab=detn}
C {lab_pin.sym} 1620 450 0 0 {name=l3127 lab=tail}
C {lab_pin.sym} 1620 420 0 0 {name=l3128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 420 0 0 {name=QN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 390 0 0 {name=l3129 lab=mir}
C {lab_pin.sym} 1780 420 0 0 {name=l3130 lab=detn}
C {lab_pin.sym} 1820 450 0 0 {name=l3131 lab=tail}
C {lab_pin.sym} 1820 420 0 0 {name=l3132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 420 0 0 {name=QN9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 390 0 0 {name=l3133 lab=mir}
C {lab_pin.sym} 1980 420 0 0 {name=l3134 lab=detn}
C {lab_pin.sym} 2020 450 0 0 {name=l3135 lab=tail}
C {lab_pin.sym} 2020 420 0 0 {name=l3136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 420 0 0 {name=QN10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 390 0 0 {name=l3137 lab=mir}
C {lab_pin.sym} 2180 420 0 0 {name=l3138 lab=detn}
C {lab_pin.sym} 2220 450 0 0 {name=l3139 lab=tail}
C {lab_pin.sym} 2220 420 0 0 {name=l3140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 420 0 0 {name=QN11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 390 0 0 {name=l3141 lab=mir}
C {lab_pin.sym} 2380 420 0 0 {name=l3142 lab=detn}
C {lab_pin.sym} 2420 450 0 0 {name=l3143 lab=tail}
C {lab_pin.sym} 2420 420 0 0 {name=l3144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 420 0 0 {name=QN12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 390 0 0 {name=l3145 lab=mir}
C {lab_pin.sym} 2580 420 0 0 {name=l3146 lab=detn}
C {lab_pin.sym} 2620 450 0 0 {name=l3147 lab=tail}
C {lab_pin.sym} 2620 420 0 0 {name=l3148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 420 0 0 {name=QN13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 390 0 0 {name=l3149 lab=mir}
C {lab_pin.sym} 2780 420 0 0 {name=l3150 lab=detn}
C {lab_pin.sym} 2820 450 0 0 {name=l3151 lab=tail}
C {lab_pin.sym} 2820 420 0 0 {name=l3152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 420 0 0 {name=QN14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 390 0 0 {name=l3153 lab=mir}
C {lab_pin.sym} 2980 420 0 0 {name=l3154 lab=detn}
C {lab_pin.sym} 3020 450 0 0 {name=l3155 lab=tail}
C {lab_pin.sym} 3020 420 0 0 {name=l3156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 420 0 0 {name=QN15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 390 0 0 {name=l3157 lab=mir}
C {lab_pin.sym} 3180 420 0 0 {name=l3158 lab=detn}
C {lab_pin.sym} 3220 450 0 0 {name=l3159 lab=tail}
C {lab_pin.sym} 3220 420 0 0 {name=l3160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 420 0 0 {name=QN16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 390 0 0 {name=l3161 lab=mir}
C {lab_pin.sym} 3380 420 0 0 {name=l3162 lab=detn}
C {lab_pin.sym} 3420 450 0 0 {name=l3163 lab=tail}
C {lab_pin.sym} 3420 420 0 0 {name=l3164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 420 0 0 {name=QN17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 390 0 0 {name=l3165 lab=mir}
C {lab_pin.sym} 3580 420 0 0 {name=l3166 lab=detn}
C {lab_pin.sym} 3620 450 0 0 {name=l3167 lab=tail}
C {lab_pin.sym} 3620 420 0 0 {name=l3168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 420 0 0 {name=QN18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 390 0 0 {name=l3169 lab=mir}
C {lab_pin.sym} 3780 420 0 0 {name=l3170 lab=detn}
C {lab_pin.sym} 3820 450 0 0 {name=l3171 lab=tail}
C {lab_pin.sym} 3820 420 0 0 {name=l3172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 420 0 0 {name=QN19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 390 0 0 {name=l3173 lab=mir}
C {lab_pin.sym} 3980 420 0 0 {name=l3174 lab=detn}
C {lab_pin.sym} 4020 450 0 0 {name=l3175 lab=tail}
C {lab_pin.sym} 4020 420 0 0 {name=l3176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 420 0 0 {name=QN20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 390 0 0 {name=l3177 lab=mir}
C {lab_pin.sym} 4180 420 0 0 {name=l3178 lab=detn}
C {lab_pin.sym} 4220 450 0 0 {name=l3179 lab=tail}
C {lab_pin.sym} 4220 420 0 0 {name=l3180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 420 0 0 {name=QN21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 390 0 0 {name=l3181 lab=mir}
C {lab_pin.sym} 4380 420 0 0 {name=l3182 lab=detn}
C {lab_pin.sym} 4420 450 0 0 {name=l3183 lab=tail}
C {lab_pin.sym} 4420 420 0 0 {name=l3184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4600 420 0 0 {name=QN22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4620 390 0 0 {name=l3185 lab=mir}
C {lab_pin.sym} 4580 420 0 0 {name=l3186 lab=detn}
C {lab_pin.sym} 4620 450 0 0 {name=l3187 lab=tail}
C {lab_pin.sym} 4620 420 0 0 {name=l3188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4800 420 0 0 {name=QN23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 390 0 0 {name=l3189 lab=mir}
C {lab_pin.sym} 4780 420 0 0 {name=l3190 lab=detn}
C {lab_pin.sym} 4820 450 0 0 {name=l3191 lab=tail}
C {lab_pin.sym} 4820 420 0 0 {name=l3192 lab=vss}
T {mirror load} 200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MLD model=sg13_hv_pmos spiceprefix=X w=8u l=4u ng=1 m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=mir}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=mir}
C {lab_pin.sym} 220 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vdd}
T {a fifth of the mirror, always on: its 32 um2 set the slow-mode offset. At slow_cold mir sits 0.73 V, so the QN junctions are forward biased by about 0.5 V, which passes well under 1 nA at -40 C} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MLX model=sg13_hv_pmos spiceprefix=X w=8u l=4u ng=1 m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=x}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=mir}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
T {Miller network} 200 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RZ w=1u l=27.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 200 1230 0 0 {name=l74 lab=z}
T {about 1.6 times 1/gm of MN: the left-half-plane zero adds phase lead near the fast crossover, which keeps the fast loop from ringing at fast_hot} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CM model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l75 lab=z}
C {lab_pin.sym} 400 1230 0 0 {name=l76 lab=x}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MGS model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l3300 lab=ibias}
C {lab_pin.sym} 780 0 0 0 {name=l3301 lab=fast}
C {lab_pin.sym} 820 30 0 0 {name=l3302 lab=gf}
C {lab_pin.sym} 820 0 0 0 {name=l3303 lab=vss}
T {fast: MTF gate on ibias} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MGO model=sg13_hv_nmos spiceprefix=X w=1u l=8u ng=1 m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 0 {name=l3304 lab=gf}
C {lab_pin.sym} 980 0 0 0 {name=l3305 lab=fastn}
C {lab_pin.sym} 1020 30 0 0 {name=l3306 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l3307 lab=vss}
T {weak: the tail falls over about 20 ns} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MSE model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l3308 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l3309 lab=agc_en}
C {lab_pin.sym} 1220 30 0 0 {name=l3310 lab=tsw}
C {lab_pin.sym} 1220 0 0 0 {name=l3311 lab=vss}
T {agc_en low: pair off, so x stays parked, and the tail runs on in the dummy pair} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MIFP model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 0 {name=l3312 lab=fastn}
C {lab_pin.sym} 1380 0 0 0 {name=l3313 lab=fast}
C {lab_pin.sym} 1420 -30 0 0 {name=l3314 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l3315 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MIFN model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l3316 lab=fastn}
C {lab_pin.sym} 1580 0 0 0 {name=l3317 lab=fast}
C {lab_pin.sym} 1620 30 0 0 {name=l3318 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l3319 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MIEP model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=1 m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 30 0 0 {name=l3320 lab=enn}
C {lab_pin.sym} 1780 0 0 0 {name=l3321 lab=agc_en}
C {lab_pin.sym} 1820 -30 0 0 {name=l3322 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l3323 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MIEN model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -30 0 0 {name=l3324 lab=enn}
C {lab_pin.sym} 1980 0 0 0 {name=l3325 lab=agc_en}
C {lab_pin.sym} 2020 30 0 0 {name=l3326 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l3327 lab=vss}
T {mode inverters} 1440 -60 0 0 0.2 0.2 {}
T {enn drives the steering switches: wide, so MP and MN change over within about half a nanosecond of each other} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2600 0 0 {name=MRS model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2570 0 0 {name=l3352 lab=rp}
C {lab_pin.sym} 180 2600 0 0 {name=l3353 lab=ibias}
C {lab_pin.sym} 220 2630 0 0 {name=l3354 lab=vss}
C {lab_pin.sym} 220 2600 0 0 {name=l3355 lab=vss}
T {2 uA} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=MRP model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 2630 0 0 {name=l3356 lab=rp}
C {lab_pin.sym} 380 2600 0 0 {name=l3357 lab=rp}
C {lab_pin.sym} 420 2570 0 0 {name=l3358 lab=vdd}
C {lab_pin.sym} 420 2600 0 0 {name=l3359 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2600 0 0 {name=MRQ model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2630 0 0 {name=l3360 lab=vref}
C {lab_pin.sym} 580 2600 0 0 {name=l3361 lab=rp}
C {lab_pin.sym} 620 2570 0 0 {name=l3362 lab=vdd}
C {lab_pin.sym} 620 2600 0 0 {name=l3363 lab=vdd}
T {2 uA PTAT into the reference} 640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2600 0 0 {name=RREF w=0.5u l=568u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2570 0 0 {name=l3364 lab=vref}
C {lab_pin.sym} 800 2630 0 0 {name=l3365 lab=vrb}
T {PTAT drop on a VBE: vref flat near 1.3 V} 840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 2600 0 0 {name=QRF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 2570 0 0 {name=l3366 lab=vrb}
C {lab_pin.sym} 980 2600 0 0 {name=l3367 lab=vrb}
C {lab_pin.sym} 1020 2630 0 0 {name=l3368 lab=vss}
C {lab_pin.sym} 1020 2600 0 0 {name=l3369 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2600 0 0 {name=QCA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2570 0 0 {name=l3370 lab=cp}
C {lab_pin.sym} 1180 2600 0 0 {name=l3371 lab=vctrl}
C {lab_pin.sym} 1220 2630 0 0 {name=l3372 lab=ce}
C {lab_pin.sym} 1220 2600 0 0 {name=l3373 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 2600 0 0 {name=QCB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 2570 0 0 {name=l3374 lab=cpb}
C {lab_pin.sym} 1380 2600 0 0 {name=l3375 lab=vref}
C {lab_pin.sym} 1420 2630 0 0 {name=l3376 lab=ce}
C {lab_pin.sym} 1420 2600 0 0 {name=l3377 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2600 0 0 {name=QCT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2570 0 0 {name=l3378 lab=ce}
C {lab_pin.sym} 1580 2600 0 0 {name=l3379 lab=vrb}
C {lab_pin.sym} 1620 2630 0 0 {name=l3380 lab=te}
C {lab_pin.sym} 1620 2600 0 0 {name=l3381 lab=vss}
T {tail mirrored from QRF: it flows only as far as the reference has come up, so it cannot pull ce down under bases that are still low} 1640 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2800 0 0 {name=MCT model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2770 0 0 {name=l3390 lab=te}
C {lab_pin.sym} 1580 2800 0 0 {name=l3391 lab=agc_en}
C {lab_pin.sym} 1620 2830 0 0 {name=l3392 lab=vss}
C {lab_pin.sym} 1620 2800 0 0 {name=l3393 lab=vss}
T {agc_en high: the tail on. Wide, so its drop of under 1 mV leaves the mirror ratio alone} 1640 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2600 0 0 {name=MCP model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2630 0 0 {name=l3382 lab=cp}
C {lab_pin.sym} 1780 2600 0 0 {name=l3383 lab=cp}
C {lab_pin.sym} 1820 2570 0 0 {name=l3384 lab=vdd}
C {lab_pin.sym} 1820 2600 0 0 {name=l3385 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2600 0 0 {name=MCQ model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=12 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 2630 0 0 {name=l3386 lab=x}
C {lab_pin.sym} 1980 2600 0 0 {name=l3387 lab=cp}
C {lab_pin.sym} 2020 2570 0 0 {name=l3388 lab=vdd}
C {lab_pin.sym} 2020 2600 0 0 {name=l3389 lab=vdd}
T {x12: 24 uA beats the fast tail} 2040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l3392 lab=park}
C {lab_pin.sym} 1600 1530 0 0 {name=l3393 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1500 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l3394 lab=vref}
C {lab_pin.sym} 1800 1530 0 0 {name=l3395 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l3396 lab=cp}
C {lab_pin.sym} 2000 1530 0 0 {name=l3397 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 1500 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 0 {name=l3398 lab=ce}
C {lab_pin.sym} 2200 1530 0 0 {name=l3399 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1500 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l3400 lab=gf}
C {lab_pin.sym} 2400 1530 0 0 {name=l3401 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MLD8 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=8 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 630 0 0 {name=l3600 lab=mir}
C {lab_pin.sym} 580 600 0 0 {name=l3601 lab=mir}
C {lab_pin.sym} 620 570 0 0 {name=l3602 lab=sd8}
C {lab_pin.sym} 620 600 0 0 {name=l3603 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MLX8 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=8 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 630 0 0 {name=l3604 lab=x}
C {lab_pin.sym} 780 600 0 0 {name=l3605 lab=mir}
C {lab_pin.sym} 820 570 0 0 {name=l3606 lab=sx8}
C {lab_pin.sym} 820 600 0 0 {name=l3607 lab=vdd}
T {fast only: the mirror keeps its current density in both modes, so mir does not move when fast falls} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MGD model=sg13_hv_pmos spiceprefix=X w=20u l=0.5u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 630 0 0 {name=l3608 lab=sd8}
C {lab_pin.sym} 980 600 0 0 {name=l3609 lab=fastn}
C {lab_pin.sym} 1020 570 0 0 {name=l3610 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l3611 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MGX model=sg13_hv_pmos spiceprefix=X w=20u l=0.5u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 630 0 0 {name=l3612 lab=sx8}
C {lab_pin.sym} 1180 600 0 0 {name=l3613 lab=fastn}
C {lab_pin.sym} 1220 570 0 0 {name=l3614 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l3615 lab=vdd}
T {matched source switches, on in fast mode} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1500 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 1470 0 0 {name=l3616 lab=sd8}
C {lab_pin.sym} 2600 1530 0 0 {name=l3617 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1500 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 0 {name=l3618 lab=sx8}
C {lab_pin.sym} 2800 1530 0 0 {name=l3619 lab=vss}
T {manual-mode keepers: a DC path for every node that agc_en leaves open} 2600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=MTK model=sg13_hv_nmos spiceprefix=X w=0.5u l=20u ng=1 m=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 870 0 0 {name=l4005 lab=tail}
C {lab_pin.sym} 2780 900 0 0 {name=l4006 lab=ibias}
C {lab_pin.sym} 2820 930 0 0 {name=l4007 lab=vss}
C {lab_pin.sym} 2820 900 0 0 {name=l4008 lab=vss}
T {25 nA floor on the pair's tail: 1 % of the slow tail} 2840 840 0 0 0.2 0.2 {}
T {10 pF: sets the fast crossover with the 20 uA tail} 440 1140 0 0 0.2 0.2 {}
T {output stage, referred to vss: an NMOS gain device on x against a PMOS source. Both run at all times, and agc_en steers their drains between vctrl and a rail, so neither current has to start at the hand-over} 200 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3100 0 0 {name=MPB model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=5 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 3070 0 0 {name=l5001 lab=pb}
C {lab_pin.sym} 180 3100 0 0 {name=l5002 lab=ibias}
C {lab_pin.sym} 220 3130 0 0 {name=l5003 lab=vss}
C {lab_pin.sym} 220 3100 0 0 {name=l5004 lab=vss}
T {10 uA PTAT into the source diode} 240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3100 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 3130 0 0 {name=l5005 lab=pb}
C {lab_pin.sym} 380 3100 0 0 {name=l5006 lab=pb}
C {lab_pin.sym} 420 3070 0 0 {name=l5007 lab=vdd}
C {lab_pin.sym} 420 3100 0 0 {name=l5008 lab=vdd}
T {one MP unit: pb sits a fixed VSG below vdd} 440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3100 0 0 {name=MP model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=8 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 3130 0 0 {name=l5009 lab=mpd}
C {lab_pin.sym} 580 3100 0 0 {name=l5010 lab=pb}
C {lab_pin.sym} 620 3070 0 0 {name=l5011 lab=vdd}
C {lab_pin.sym} 620 3100 0 0 {name=l5012 lab=vdd}
T {80 uA source: it must outpull a 10 kohm driver left on vctrl at -40 C, and a supply step leaves its VSG alone} 640 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3100 0 0 {name=MN model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=8 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 3070 0 0 {name=l5013 lab=mnd}
C {lab_pin.sym} 780 3100 0 0 {name=l5014 lab=x}
C {lab_pin.sym} 820 3130 0 0 {name=l5015 lab=vss}
C {lab_pin.sym} 820 3100 0 0 {name=l5016 lab=vss}
T {gain device: x sits one VGS above vss at 10 uA a unit, so a supply step does not reach vctrl} 840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3100 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=40u l=0.5u ng=1 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 3130 0 0 {name=l5017 lab=vctrl}
C {lab_pin.sym} 980 3100 0 0 {name=l5018 lab=enn}
C {lab_pin.sym} 1020 3070 0 0 {name=l5019 lab=mpd}
C {lab_pin.sym} 1020 3100 0 0 {name=l5020 lab=vdd}
T {agc_en high: MP into vctrl; a cascode near the floor of vctrl} 1040 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3100 0 0 {name=MPR model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 3070 0 0 {name=l5021 lab=mpd}
C {lab_pin.sym} 1180 3100 0 0 {name=l5022 lab=enn}
C {lab_pin.sym} 1220 3130 0 0 {name=l5023 lab=vss}
C {lab_pin.sym} 1220 3100 0 0 {name=l5024 lab=vss}
T {agc_en low: MP into vss} 1240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3100 0 0 {name=MNS model=sg13_hv_nmos spiceprefix=X w=20u l=0.5u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 3070 0 0 {name=l5025 lab=vctrl}
C {lab_pin.sym} 1380 3100 0 0 {name=l5026 lab=agc_en}
C {lab_pin.sym} 1420 3130 0 0 {name=l5027 lab=mnd}
C {lab_pin.sym} 1420 3100 0 0 {name=l5028 lab=vss}
T {agc_en high: MN from vctrl; a cascode near the top of vctrl} 1440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3100 0 0 {name=MNV model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 3130 0 0 {name=l5029 lab=mnd}
C {lab_pin.sym} 1580 3100 0 0 {name=l5030 lab=agc_en}
C {lab_pin.sym} 1620 3070 0 0 {name=l5031 lab=vdd}
C {lab_pin.sym} 1620 3100 0 0 {name=l5032 lab=vdd}
T {agc_en low: MN from vdd} 1640 3040 0 0 0.2 0.2 {}
T {park: in manual mode x sits where MN carries the 80 uA of MP} 200 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3400 0 0 {name=MPK model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 3430 0 0 {name=l5033 lab=park}
C {lab_pin.sym} 180 3400 0 0 {name=l5034 lab=pb}
C {lab_pin.sym} 220 3370 0 0 {name=l5035 lab=vdd}
C {lab_pin.sym} 220 3400 0 0 {name=l5036 lab=vdd}
T {one MP unit at 10 uA} 240 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3400 0 0 {name=MNK model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 3370 0 0 {name=l5037 lab=park}
C {lab_pin.sym} 380 3400 0 0 {name=l5038 lab=park}
C {lab_pin.sym} 420 3430 0 0 {name=l5039 lab=vss}
C {lab_pin.sym} 420 3400 0 0 {name=l5040 lab=vss}
T {one MN unit} 440 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3400 0 0 {name=MXP model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 3370 0 0 {name=l5041 lab=x}
C {lab_pin.sym} 580 3400 0 0 {name=l5042 lab=enn}
C {lab_pin.sym} 620 3430 0 0 {name=l5043 lab=park}
C {lab_pin.sym} 620 3400 0 0 {name=l5044 lab=vss}
T {x to park} 640 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3400 0 0 {name=MXQ model=sg13_hv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 3430 0 0 {name=l5045 lab=x}
C {lab_pin.sym} 780 3400 0 0 {name=l5046 lab=agc_en}
C {lab_pin.sym} 820 3370 0 0 {name=l5047 lab=park}
C {lab_pin.sym} 820 3400 0 0 {name=l5048 lab=vdd}
T {PMOS half of the gate: near 1 V at slow_cold the NMOS alone is weak} 840 3340 0 0 0.2 0.2 {}
T {windup clamp at the floor: only what MNR draws beyond MTHP reaches MCD, so the clamp is idle while MN carries under 240 uA} 200 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3700 0 0 {name=MNT model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 3670 0 0 {name=l5049 lab=dhigh}
C {lab_pin.sym} 180 3700 0 0 {name=l5050 lab=x}
C {lab_pin.sym} 220 3730 0 0 {name=l5051 lab=vss}
C {lab_pin.sym} 220 3700 0 0 {name=l5052 lab=vss}
T {one MN unit} 240 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3700 0 0 {name=MTHP model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=1 m=3 as=9.6p ad=9.6p ps=40.96u pd=40.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 3730 0 0 {name=l5053 lab=dhigh}
C {lab_pin.sym} 380 3700 0 0 {name=l5054 lab=pb}
C {lab_pin.sym} 420 3670 0 0 {name=l5055 lab=vdd}
C {lab_pin.sym} 420 3700 0 0 {name=l5056 lab=vdd}
T {30 uA threshold: three MP units} 440 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3700 0 0 {name=MCD model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 3730 0 0 {name=l5057 lab=dhigh}
C {lab_pin.sym} 580 3700 0 0 {name=l5058 lab=dhigh}
C {lab_pin.sym} 620 3670 0 0 {name=l5059 lab=vdd}
C {lab_pin.sym} 620 3700 0 0 {name=l5060 lab=vdd}
T {takes what MTHP cannot supply} 640 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3700 0 0 {name=MCM model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=2 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 3730 0 0 {name=l5061 lab=clamp}
C {lab_pin.sym} 780 3700 0 0 {name=l5062 lab=dhigh}
C {lab_pin.sym} 820 3670 0 0 {name=l5063 lab=vdd}
C {lab_pin.sym} 820 3700 0 0 {name=l5064 lab=vdd}
T {x2} 840 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3700 0 0 {name=MCN model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 3670 0 0 {name=l5065 lab=clamp}
C {lab_pin.sym} 980 3700 0 0 {name=l5066 lab=clamp}
C {lab_pin.sym} 1020 3730 0 0 {name=l5067 lab=vss}
C {lab_pin.sym} 1020 3700 0 0 {name=l5068 lab=vss}
T {clamp mirror input} 1040 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3700 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=10 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 3670 0 0 {name=l5069 lab=x}
C {lab_pin.sym} 1180 3700 0 0 {name=l5070 lab=clamp}
C {lab_pin.sym} 1220 3730 0 0 {name=l5071 lab=vss}
C {lab_pin.sym} 1220 3700 0 0 {name=l5072 lab=vss}
T {x10: pulls x down against the fast tail} 1240 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3700 0 0 {name=MCK model=sg13_hv_nmos spiceprefix=X w=1u l=8u ng=1 m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 3670 0 0 {name=l5073 lab=clamp}
C {lab_pin.sym} 1380 3700 0 0 {name=l5074 lab=ibias}
C {lab_pin.sym} 1420 3730 0 0 {name=l5075 lab=vss}
C {lab_pin.sym} 1420 3700 0 0 {name=l5076 lab=vss}
T {0.13 uA: holds the clamp gate at vss while idle} 1440 3640 0 0 0.2 0.2 {}
T {top clamp: above vref the pair QCA, QCB lifts x, so vctrl stops near 1.3 V and x does not wind up} 200 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4000 0 0 {name=MCPB model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 4030 0 0 {name=l5085 lab=cpb}
C {lab_pin.sym} 580 4000 0 0 {name=l5086 lab=cpb}
C {lab_pin.sym} 620 3970 0 0 {name=l5087 lab=vdd}
C {lab_pin.sym} 620 4000 0 0 {name=l5088 lab=vdd}
T {QCB's collector a VSG below vdd, as on the QCA side: keeps its Vce under 1.5 V at power-up} 640 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 4200 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 4170 0 0 {name=l5089 lab=dhigh}
C {lab_pin.sym} 200 4230 0 0 {name=l5090 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 4200 0 0 {name=CW14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 4170 0 0 {name=l5091 lab=pb}
C {lab_pin.sym} 400 4230 0 0 {name=l5092 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 4200 0 0 {name=CW15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 4170 0 0 {name=l5093 lab=mnd}
C {lab_pin.sym} 600 4230 0 0 {name=l5094 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 4200 0 0 {name=CW16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 4170 0 0 {name=l5095 lab=cpb}
C {lab_pin.sym} 800 4230 0 0 {name=l5096 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 4200 0 0 {name=CW17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 4170 0 0 {name=l5097 lab=mpd}
C {lab_pin.sym} 1000 4230 0 0 {name=l5098 lab=vss}
T {dummy pair: in manual mode the tail runs through QDA, QDB, so the mirror stays biased and x sees no turn-on transient at the hand-over} 200 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 4500 0 0 {name=QDA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 4470 0 0 {name=l5099 lab=mir}
C {lab_pin.sym} 180 4500 0 0 {name=l5100 lab=detp}
C {lab_pin.sym} 220 4530 0 0 {name=l5101 lab=dtail}
C {lab_pin.sym} 220 4500 0 0 {name=l5102 lab=vss}
T {bases tied: equal halves into mir and x} 240 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 4500 0 0 {name=QDB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 4470 0 0 {name=l5103 lab=x}
C {lab_pin.sym} 380 4500 0 0 {name=l5104 lab=detp}
C {lab_pin.sym} 420 4530 0 0 {name=l5105 lab=dtail}
C {lab_pin.sym} 420 4500 0 0 {name=l5106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4500 0 0 {name=MSD model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 4470 0 0 {name=l5107 lab=dtail}
C {lab_pin.sym} 580 4500 0 0 {name=l5108 lab=enn}
C {lab_pin.sym} 620 4530 0 0 {name=l5109 lab=tsw}
C {lab_pin.sym} 620 4500 0 0 {name=l5110 lab=vss}
T {agc_en low: tail into the dummy pair, as MSE opens} 640 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4500 0 0 {name=MDK model=sg13_hv_nmos spiceprefix=X w=0.5u l=20u ng=1 m=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 4470 0 0 {name=l5111 lab=dtail}
C {lab_pin.sym} 780 4500 0 0 {name=l5112 lab=ibias}
C {lab_pin.sym} 820 4530 0 0 {name=l5113 lab=vss}
C {lab_pin.sym} 820 4500 0 0 {name=l5114 lab=vss}
T {25 nA: keeps the dummies defined in auto mode} 840 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4500 0 0 {name=CW18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 4470 0 0 {name=l5115 lab=dtail}
C {lab_pin.sym} 1000 4530 0 0 {name=l5116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 4200 0 0 {name=CW19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 4170 0 0 {name=l5117 lab=te}
C {lab_pin.sym} 1200 4230 0 0 {name=l5118 lab=vss}
