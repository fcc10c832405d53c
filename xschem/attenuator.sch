v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 80 0 0 {name=p3 lab=t1p}
C {iopin.sym} 0 120 0 0 {name=p4 lab=t1n}
C {iopin.sym} 0 160 0 0 {name=p5 lab=t2p}
C {iopin.sym} 0 200 0 0 {name=p6 lab=t2n}
C {iopin.sym} 0 240 0 0 {name=p7 lab=t3p}
C {iopin.sym} 0 280 0 0 {name=p8 lab=t3n}
C {iopin.sym} 0 320 0 0 {name=p9 lab=t4p}
C {iopin.sym} 0 360 0 0 {name=p10 lab=t4n}
C {iopin.sym} 0 400 0 0 {name=p11 lab=t5p}
C {iopin.sym} 0 440 0 0 {name=p12 lab=t5n}
C {iopin.sym} 0 480 0 0 {name=p13 lab=vcm}
C {iopin.sym} 0 520 0 0 {name=p14 lab=vss}
T {positive half} 200 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RSH1P w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 200 430 0 0 {name=l2 lab=vcm}
T {2R 100 ohm, w=4u: 0.25 mA/um rms at -4 dBm} 220 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 400 0 0 {name=CT1P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 320 430 0 0 {name=l4 lab=vss}
T {tap wire} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 200 0 0 {name=RS1P w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 170 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 450 230 0 0 {name=l6 lab=t2p}
T {R 50 ohm: 2R at double width} 470 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RSH2P w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l7 lab=t2p}
C {lab_pin.sym} 700 430 0 0 {name=l8 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 820 400 0 0 {name=CT2P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l9 lab=t2p}
C {lab_pin.sym} 820 430 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 950 200 0 0 {name=RS2P w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 170 0 0 {name=l11 lab=t2p}
C {lab_pin.sym} 950 230 0 0 {name=l12 lab=t3p}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RSH3P w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l13 lab=t3p}
C {lab_pin.sym} 1200 430 0 0 {name=l14 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 1320 400 0 0 {name=CT3P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l15 lab=t3p}
C {lab_pin.sym} 1320 430 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1450 200 0 0 {name=RS3P w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 170 0 0 {name=l17 lab=t3p}
C {lab_pin.sym} 1450 230 0 0 {name=l18 lab=t4p}
C {sg13g2_pr/rppd.sym} 1700 400 0 0 {name=RSH4P w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l19 lab=t4p}
C {lab_pin.sym} 1700 430 0 0 {name=l20 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 1820 400 0 0 {name=CT4P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l21 lab=t4p}
C {lab_pin.sym} 1820 430 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 1950 200 0 0 {name=RS4P w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 170 0 0 {name=l23 lab=t4p}
C {lab_pin.sym} 1950 230 0 0 {name=l24 lab=t5p}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RSH5P w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l25 lab=t5p}
C {lab_pin.sym} 2200 430 0 0 {name=l26 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 2320 400 0 0 {name=CT5P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l27 lab=t5p}
C {lab_pin.sym} 2320 430 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 2450 400 0 0 {name=RTP w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 370 0 0 {name=l29 lab=t5p}
C {lab_pin.sym} 2450 430 0 0 {name=l30 lab=vcm}
T {2R termination} 2470 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 650 0 0 {name=RL1P w=10e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 620 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 200 680 0 0 {name=l32 lab=t1p}
T {rsil link, 1.3 ohm into the bases: the tap 1 port needs its own net} 230 620 0 0 0.2 0.2 {}
T {negative half} 200 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=RSH1N w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 200 1130 0 0 {name=l34 lab=vcm}
T {2R 100 ohm, w=4u: 0.25 mA/um rms at -4 dBm} 220 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1100 0 0 {name=CT1N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 320 1130 0 0 {name=l36 lab=vss}
T {tap wire} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 900 0 0 {name=RS1N w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 870 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 450 930 0 0 {name=l38 lab=t2n}
T {R 50 ohm: 2R at double width} 470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1100 0 0 {name=RSH2N w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1070 0 0 {name=l39 lab=t2n}
C {lab_pin.sym} 700 1130 0 0 {name=l40 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 820 1100 0 0 {name=CT2N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l41 lab=t2n}
C {lab_pin.sym} 820 1130 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 950 900 0 0 {name=RS2N w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 870 0 0 {name=l43 lab=t2n}
C {lab_pin.sym} 950 930 0 0 {name=l44 lab=t3n}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RSH3N w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l45 lab=t3n}
C {lab_pin.sym} 1200 1130 0 0 {name=l46 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 1320 1100 0 0 {name=CT3N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l47 lab=t3n}
C {lab_pin.sym} 1320 1130 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1450 900 0 0 {name=RS3N w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 870 0 0 {name=l49 lab=t3n}
C {lab_pin.sym} 1450 930 0 0 {name=l50 lab=t4n}
C {sg13g2_pr/rppd.sym} 1700 1100 0 0 {name=RSH4N w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1070 0 0 {name=l51 lab=t4n}
C {lab_pin.sym} 1700 1130 0 0 {name=l52 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 1820 1100 0 0 {name=CT4N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l53 lab=t4n}
C {lab_pin.sym} 1820 1130 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 1950 900 0 0 {name=RS4N w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 870 0 0 {name=l55 lab=t4n}
C {lab_pin.sym} 1950 930 0 0 {name=l56 lab=t5n}
C {sg13g2_pr/rppd.sym} 2200 1100 0 0 {name=RSH5N w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1070 0 0 {name=l57 lab=t5n}
C {lab_pin.sym} 2200 1130 0 0 {name=l58 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 2320 1100 0 0 {name=CT5N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 0 {name=l59 lab=t5n}
C {lab_pin.sym} 2320 1130 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 2450 1100 0 0 {name=RTN w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 1070 0 0 {name=l61 lab=t5n}
C {lab_pin.sym} 2450 1130 0 0 {name=l62 lab=vcm}
T {2R termination} 2470 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 1350 0 0 {name=RL1N w=10e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1320 0 0 {name=l63 lab=inn}
C {lab_pin.sym} 200 1380 0 0 {name=l64 lab=t1n}
