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
T {vcm reference: a PTAT drop below vdd} 200 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MVD w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1070 0 0 {name=l_MVD_d lab=ibias}
C {lab_pin.sym} 180 1100 0 0 {name=l_MVD_g lab=ibias}
C {lab_pin.sym} 220 1130 0 0 {name=l_MVD_s lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l_MVD_b lab=vss}
T {10 uA PTAT in} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1100 0 0 {name=MVS w=10u l=1u ng=1 m=19 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1070 0 0 {name=l_MVS_d lab=vref}
C {lab_pin.sym} 680 1100 0 0 {name=l_MVS_g lab=ibias}
C {lab_pin.sym} 720 1130 0 0 {name=l_MVS_s lab=vss}
C {lab_pin.sym} 720 1100 0 0 {name=l_MVS_b lab=vss}
T {m=19: with MNF, the 0.2 mA of 20 units through RVCM} 740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RVCM w=6e-6 l=51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l_RVCM_a lab=vdd}
C {lab_pin.sym} 1200 1130 0 0 {name=l_RVCM_b lab=vref}
T {2.2 kohm and 2 % long: vcm at the PTAT drop the pairs and followers were biased for, 0.46 V at 27 C} 1220 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1100 0 0 {name=MNF w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1070 0 0 {name=l_MNF_d lab=vfg}
C {lab_pin.sym} 1680 1100 0 0 {name=l_MNF_g lab=ibias}
C {lab_pin.sym} 1720 1130 0 0 {name=l_MNF_s lab=vss}
C {lab_pin.sym} 1720 1100 0 0 {name=l_MNF_b lab=vss}
T {10 uA through MR} 1740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1100 0 0 {name=MR w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1130 0 0 {name=l_MR_d lab=vfg}
C {lab_pin.sym} 2180 1100 0 0 {name=l_MR_g lab=vfg}
C {lab_pin.sym} 2220 1070 0 0 {name=l_MR_s lab=vref}
C {lab_pin.sym} 2220 1100 0 0 {name=l_MR_b lab=vref}
T {replica of MF: vfg one |VGS| below vref} 2240 1040 0 0 0.2 0.2 {}
T {error amplifier, a current-mirror OTA into the output mirror} 200 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=MVT w=10u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1470 0 0 {name=l_MVT_d lab=ct}
C {lab_pin.sym} 180 1500 0 0 {name=l_MVT_g lab=ibias}
C {lab_pin.sym} 220 1530 0 0 {name=l_MVT_s lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l_MVT_b lab=vss}
T {20 uA tail} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=M1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1470 0 0 {name=l_M1_d lab=dp}
C {lab_pin.sym} 680 1500 0 0 {name=l_M1_g lab=vcm}
C {lab_pin.sym} 720 1530 0 0 {name=l_M1_s lab=ct}
C {lab_pin.sym} 720 1500 0 0 {name=l_M1_b lab=vss}
T {senses vcm} 740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=M2 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1470 0 0 {name=l_M2_d lab=g}
C {lab_pin.sym} 1180 1500 0 0 {name=l_M2_g lab=vref}
C {lab_pin.sym} 1220 1530 0 0 {name=l_M2_s lab=ct}
C {lab_pin.sym} 1220 1500 0 0 {name=l_M2_b lab=vss}
T {matched to M1} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1500 0 0 {name=MP1 w=20u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=40.96u pd=40.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1530 0 0 {name=l_MP1_d lab=dp}
C {lab_pin.sym} 1680 1500 0 0 {name=l_MP1_g lab=dp}
C {lab_pin.sym} 1720 1470 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 1720 1500 0 0 {name=l_MP1_b lab=vdd}
T {10 uA at the current density of MPD, so dp sits near g} 1740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1500 0 0 {name=MP2 w=20u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=40.96u pd=40.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1530 0 0 {name=l_MP2_d lab=g}
C {lab_pin.sym} 2180 1500 0 0 {name=l_MP2_g lab=dp}
C {lab_pin.sym} 2220 1470 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 2220 1500 0 0 {name=l_MP2_b lab=vdd}
T {1:1 mirror into g} 2240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1500 0 0 {name=MPD w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.96p ad=0.96p ps=4.96u pd=4.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 1530 0 0 {name=l_MPD_d lab=g}
C {lab_pin.sym} 2680 1500 0 0 {name=l_MPD_g lab=g}
C {lab_pin.sym} 2720 1470 0 0 {name=l_MPD_s lab=vdd}
C {lab_pin.sym} 2720 1500 0 0 {name=l_MPD_b lab=vdd}
T {output mirror diode: a low-impedance g keeps its pole far above crossover} 2740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1500 0 0 {name=MNB w=0.7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.336p ad=0.336p ps=2.36u pd=2.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 1470 0 0 {name=l_MNB_d lab=g}
C {lab_pin.sym} 3180 1500 0 0 {name=l_MNB_g lab=ibias}
C {lab_pin.sym} 3220 1530 0 0 {name=l_MNB_s lab=vss}
C {lab_pin.sym} 3220 1500 0 0 {name=l_MNB_b lab=vss}
T {about 0.7 uA: class-A bias of MPS, sized so MF carries its 10 units of MR} 3240 1440 0 0 0.2 0.2 {}
T {output stage} 200 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1900 0 0 {name=MPS w=2u l=0.5u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X as=0.96p ad=0.96p ps=4.96u pd=4.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1930 0 0 {name=l_MPS_d lab=vcm}
C {lab_pin.sym} 180 1900 0 0 {name=l_MPS_g lab=g}
C {lab_pin.sym} 220 1870 0 0 {name=l_MPS_s lab=vdd}
C {lab_pin.sym} 220 1900 0 0 {name=l_MPS_b lab=vdd}
T {100 units of MPD: 0.1 mA in operation, 2 mA into the coupling caps while vcm is low} 240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1900 0 0 {name=MF w=10u l=0.5u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1930 0 0 {name=l_MF_d lab=vss}
C {lab_pin.sym} 680 1900 0 0 {name=l_MF_g lab=vfg}
C {lab_pin.sym} 720 1870 0 0 {name=l_MF_s lab=vcm}
C {lab_pin.sym} 720 1900 0 0 {name=l_MF_b lab=vcm}
T {10 units of MR: follower that sinks 0.1 mA, and mA once vcm sits above vref} 740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=CVCM model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l_CVCM_a lab=vdd}
C {lab_pin.sym} 1200 1930 0 0 {name=l_CVCM_b lab=vcm}
T {5 pF to vdd: vcm quiet at RF} 1220 1840 0 0 0.2 0.2 {}
T {power-up pull-up, on while vdd ramps, until the bias arrives, and while vcm lags vref by more than about 30 mV} 200 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2300 0 0 {name=MPH w=0.5u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.24p ad=0.24p ps=1.96u pd=1.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2330 0 0 {name=l_MPH_d lab=h}
C {lab_pin.sym} 180 2300 0 0 {name=l_MPH_g lab=vss}
C {lab_pin.sym} 220 2270 0 0 {name=l_MPH_s lab=vdd}
C {lab_pin.sym} 220 2300 0 0 {name=l_MPH_b lab=vdd}
T {weak pull-up, about 0.3 uA} 240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2300 0 0 {name=MNH w=10u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 2270 0 0 {name=l_MNH_d lab=h}
C {lab_pin.sym} 680 2300 0 0 {name=l_MNH_g lab=ibias}
C {lab_pin.sym} 720 2330 0 0 {name=l_MNH_s lab=vss}
C {lab_pin.sym} 720 2300 0 0 {name=l_MNH_b lab=vss}
T {20 uA once the bias is up} 740 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2300 0 0 {name=CH model=cap_cmim w=36.6e-6 l=36.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2270 0 0 {name=l_CH_a lab=vdd}
C {lab_pin.sym} 1200 2330 0 0 {name=l_CH_b lab=h}
T {2 pF: a 0.1 us ramp lifts h past MNH, and h falls within 0.2 us after it} 1220 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2300 0 0 {name=MGD w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.48p ad=0.48p ps=2.96u pd=2.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 2270 0 0 {name=l_MGD_d lab=gp}
C {lab_pin.sym} 1680 2300 0 0 {name=l_MGD_g lab=h}
C {lab_pin.sym} 1720 2330 0 0 {name=l_MGD_s lab=vss}
C {lab_pin.sym} 1720 2300 0 0 {name=l_MGD_b lab=vss}
T {NOR of h and x into gp, weak pull-down so its threshold sits near 1 V and MPB lets go soon after the ramp} 1740 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2300 0 0 {name=MPU w=20u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=40.96u pd=40.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 2330 0 0 {name=l_MPU_d lab=gp}
C {lab_pin.sym} 2180 2300 0 0 {name=l_MPU_g lab=h}
C {lab_pin.sym} 2220 2270 0 0 {name=l_MPU_s lab=pu}
C {lab_pin.sym} 2220 2300 0 0 {name=l_MPU_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2300 0 0 {name=MPB w=5u l=0.5u ng=1 m=240 model=sg13_hv_pmos spiceprefix=X as=2.4p ad=2.4p ps=10.96u pd=10.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 2330 0 0 {name=l_MPB_d lab=vcm}
C {lab_pin.sym} 2680 2300 0 0 {name=l_MPB_g lab=gp}
C {lab_pin.sym} 2720 2270 0 0 {name=l_MPB_s lab=vdd}
C {lab_pin.sym} 2720 2300 0 0 {name=l_MPB_b lab=vdd}
T {m=240: several mA into the coupling caps from 1 V of supply, off in operation} 2740 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 2300 0 0 {name=CGP model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 2270 0 0 {name=l_CGP_a lab=gp}
C {lab_pin.sym} 3200 2330 0 0 {name=l_CGP_b lab=vss}
T {12 pF holds gp low against MPB's gate capacitance while vdd ramps} 3220 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2600 0 0 {name=MPX w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.96p ad=0.96p ps=4.96u pd=4.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2630 0 0 {name=l_MPX_d lab=x}
C {lab_pin.sym} 180 2600 0 0 {name=l_MPX_g lab=g}
C {lab_pin.sym} 220 2570 0 0 {name=l_MPX_s lab=vdd}
C {lab_pin.sym} 220 2600 0 0 {name=l_MPX_b lab=vdd}
T {copy of MPD: the OTA output current} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2600 0 0 {name=MNX w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.8p ad=4.8p ps=20.96u pd=20.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 2570 0 0 {name=l_MNX_d lab=x}
C {lab_pin.sym} 680 2600 0 0 {name=l_MNX_g lab=ibias}
C {lab_pin.sym} 720 2630 0 0 {name=l_MNX_s lab=vss}
C {lab_pin.sym} 720 2600 0 0 {name=l_MNX_b lab=vss}
T {10 uA: x rises once the OTA gives MPD half its tail} 740 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=MGX w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.48p ad=0.48p ps=2.96u pd=2.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2570 0 0 {name=l_MGX_d lab=gp}
C {lab_pin.sym} 1180 2600 0 0 {name=l_MGX_g lab=x}
C {lab_pin.sym} 1220 2630 0 0 {name=l_MGX_s lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=l_MGX_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2600 0 0 {name=MPUX w=20u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=9.6p ad=9.6p ps=40.96u pd=40.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 2630 0 0 {name=l_MPUX_d lab=pu}
C {lab_pin.sym} 1680 2600 0 0 {name=l_MPUX_g lab=x}
C {lab_pin.sym} 1720 2570 0 0 {name=l_MPUX_s lab=vdd}
C {lab_pin.sym} 1720 2600 0 0 {name=l_MPUX_b lab=vdd}
T {pull-up of the NOR, in series with MPUX} 2240 2240 0 0 0.2 0.2 {}
T {second pull-down of the NOR} 1240 2540 0 0 0.2 0.2 {}
T {second pull-up of the NOR} 1740 2540 0 0 0.2 0.2 {}
