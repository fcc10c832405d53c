* Node voltages of the integrator bench at slow_cold. There SPICE's junction guess, gmin stepping
* and source stepping all run the npn13G2 self-heating nodes to NaN, so the operating point
* starts here at every corner. The expgen's nodes come from its operating point with vctrl held
* at 0.7 V, and the integrator's from its loop balanced on an ideal bias of the same current.
* The integrator's values predate its 80 uA output stage. Sets taken again on the present
* integrator converged no better: from tt or ss_hot values the operating point failed at other
* corners, and from slow_cold values ss_hot needed source stepping where these need gmin stepping.
.nodeset v(xexpgen.c1)=0.9958 v(xexpgen.c2)=0.8488 v(xexpgen.c3)=0.7967 v(xexpgen.c4)=0.8706 v(xexpgen.c5)=1.0358 v(xexpgen.cm)=0.7906
.nodeset v(xexpgen.d1)=1.2099 v(xexpgen.d2)=1.0363 v(xexpgen.d3)=0.9645 v(xexpgen.d4)=1.0662 v(xexpgen.d5)=1.2209 v(xexpgen.e2)=0.0422
.nodeset v(xexpgen.ga)=0.4341 v(xexpgen.gb)=0.4420 v(xexpgen.m1)=0.5631 v(xexpgen.m2)=0.7357 v(xexpgen.m3)=0.8563 v(xexpgen.m4)=0.6980
.nodeset v(xexpgen.m5)=0.5534 v(xexpgen.n1)=0.8087 v(xexpgen.n2)=0.9463 v(xexpgen.n3)=0.9855 v(xexpgen.n4)=0.9270 v(xexpgen.n5)=0.7698
.nodeset v(xexpgen.nptat)=0.7070 v(xexpgen.pb)=0.7443 v(xexpgen.pe)=0.9289 v(xexpgen.pref)=0.7083 v(xexpgen.qa)=0.7611 v(xexpgen.sc)=1.1655
.nodeset v(xexpgen.sca)=1.0684 v(xexpgen.scb)=1.0744 v(xexpgen.su)=0.0078 v(xexpgen.ve)=0.1826 v(xexpgen.vr)=0.1941 v(xexpgen.xa)=1.2727
.nodeset v(xexpgen.xb)=1.2806 v(xexpgen.xccm.1)=0.7906 v(xexpgen.xce1.1)=0.8087 v(xexpgen.xce5.1)=0.7698 v(xexpgen.xq1_1.s1)=0.0000 v(xexpgen.xq1_1.t)=0.0078
.nodeset v(xexpgen.xq1_2.s1)=0.0000 v(xexpgen.xq1_2.t)=0.0078 v(xexpgen.xq1_3.s1)=0.0000 v(xexpgen.xq1_3.t)=0.0078 v(xexpgen.xq1_4.s1)=0.0000 v(xexpgen.xq1_4.t)=0.0078
.nodeset v(xexpgen.xq1_5.s1)=0.0000 v(xexpgen.xq1_5.t)=0.0078 v(xexpgen.xq1_6.s1)=0.0000 v(xexpgen.xq1_6.t)=0.0078 v(xexpgen.xq1_7.s1)=0.0000 v(xexpgen.xq1_7.t)=0.0078
.nodeset v(xexpgen.xq1_8.s1)=0.0000 v(xexpgen.xq1_8.t)=0.0078 v(xexpgen.xq2_1.s1)=0.0000 v(xexpgen.xq2_1.t)=0.0009 v(xexpgen.xq2_2.s1)=0.0000 v(xexpgen.xq2_2.t)=0.0009
.nodeset v(xexpgen.xq2_3.s1)=0.0000 v(xexpgen.xq2_3.t)=0.0009 v(xexpgen.xq2_4.s1)=0.0000 v(xexpgen.xq2_4.t)=0.0009 v(xexpgen.xq2_5.s1)=0.0000 v(xexpgen.xq2_5.t)=0.0009
.nodeset v(xexpgen.xq2_6.s1)=0.0000 v(xexpgen.xq2_6.t)=0.0009 v(xexpgen.xq2_7.s1)=0.0000 v(xexpgen.xq2_7.t)=0.0009 v(xexpgen.xq2_8.s1)=0.0000 v(xexpgen.xq2_8.t)=0.0009
.nodeset v(xexpgen.xq2_9.s1)=0.0000 v(xexpgen.xq2_9.t)=0.0009 v(xexpgen.xq2_10.s1)=0.0000 v(xexpgen.xq2_10.t)=0.0009 v(xexpgen.xq2_11.s1)=0.0000 v(xexpgen.xq2_11.t)=0.0009
.nodeset v(xexpgen.xq2_12.s1)=0.0000 v(xexpgen.xq2_12.t)=0.0009 v(xexpgen.xq2_13.s1)=0.0000 v(xexpgen.xq2_13.t)=0.0009 v(xexpgen.xq2_14.s1)=0.0000 v(xexpgen.xq2_14.t)=0.0009
.nodeset v(xexpgen.xq2_15.s1)=0.0000 v(xexpgen.xq2_15.t)=0.0009 v(xexpgen.xq2_16.s1)=0.0000 v(xexpgen.xq2_16.t)=0.0009 v(xexpgen.xq2_17.s1)=0.0000 v(xexpgen.xq2_17.t)=0.0009
.nodeset v(xexpgen.xq2_18.s1)=0.0000 v(xexpgen.xq2_18.t)=0.0009 v(xexpgen.xq2_19.s1)=0.0000 v(xexpgen.xq2_19.t)=0.0009 v(xexpgen.xq2_20.s1)=0.0000 v(xexpgen.xq2_20.t)=0.0009
.nodeset v(xexpgen.xq2_21.s1)=0.0000 v(xexpgen.xq2_21.t)=0.0009 v(xexpgen.xq2_22.s1)=0.0000 v(xexpgen.xq2_22.t)=0.0009 v(xexpgen.xq2_23.s1)=0.0000 v(xexpgen.xq2_23.t)=0.0009
.nodeset v(xexpgen.xq2_24.s1)=0.0000 v(xexpgen.xq2_24.t)=0.0009 v(xexpgen.xq2_25.s1)=0.0000 v(xexpgen.xq2_25.t)=0.0009 v(xexpgen.xq2_26.s1)=0.0000 v(xexpgen.xq2_26.t)=0.0009
.nodeset v(xexpgen.xq2_27.s1)=0.0000 v(xexpgen.xq2_27.t)=0.0009 v(xexpgen.xq2_28.s1)=0.0000 v(xexpgen.xq2_28.t)=0.0009 v(xexpgen.xq2_29.s1)=0.0000 v(xexpgen.xq2_29.t)=0.0009
.nodeset v(xexpgen.xq2_30.s1)=0.0000 v(xexpgen.xq2_30.t)=0.0009 v(xexpgen.xq2_31.s1)=0.0000 v(xexpgen.xq2_31.t)=0.0009 v(xexpgen.xq2_32.s1)=0.0000 v(xexpgen.xq2_32.t)=0.0009
.nodeset v(xexpgen.xq2_33.s1)=0.0000 v(xexpgen.xq2_33.t)=0.0009 v(xexpgen.xq2_34.s1)=0.0000 v(xexpgen.xq2_34.t)=0.0009 v(xexpgen.xq2_35.s1)=0.0000 v(xexpgen.xq2_35.t)=0.0009
.nodeset v(xexpgen.xq2_36.s1)=0.0000 v(xexpgen.xq2_36.t)=0.0009 v(xexpgen.xq2_37.s1)=0.0000 v(xexpgen.xq2_37.t)=0.0009 v(xexpgen.xq2_38.s1)=0.0000 v(xexpgen.xq2_38.t)=0.0009
.nodeset v(xexpgen.xq2_39.s1)=0.0000 v(xexpgen.xq2_39.t)=0.0009 v(xexpgen.xq2_40.s1)=0.0000 v(xexpgen.xq2_40.t)=0.0009 v(xexpgen.xq2_41.s1)=0.0000 v(xexpgen.xq2_41.t)=0.0009
.nodeset v(xexpgen.xq2_42.s1)=0.0000 v(xexpgen.xq2_42.t)=0.0009 v(xexpgen.xq2_43.s1)=0.0000 v(xexpgen.xq2_43.t)=0.0009 v(xexpgen.xq2_44.s1)=0.0000 v(xexpgen.xq2_44.t)=0.0009
.nodeset v(xexpgen.xq2_45.s1)=0.0000 v(xexpgen.xq2_45.t)=0.0009 v(xexpgen.xq2_46.s1)=0.0000 v(xexpgen.xq2_46.t)=0.0009 v(xexpgen.xq2_47.s1)=0.0000 v(xexpgen.xq2_47.t)=0.0009
.nodeset v(xexpgen.xq2_48.s1)=0.0000 v(xexpgen.xq2_48.t)=0.0009 v(xexpgen.xq2_49.s1)=0.0000 v(xexpgen.xq2_49.t)=0.0009 v(xexpgen.xq2_50.s1)=0.0000 v(xexpgen.xq2_50.t)=0.0009
.nodeset v(xexpgen.xq2_51.s1)=0.0000 v(xexpgen.xq2_51.t)=0.0009 v(xexpgen.xq2_52.s1)=0.0000 v(xexpgen.xq2_52.t)=0.0009 v(xexpgen.xq2_53.s1)=0.0000 v(xexpgen.xq2_53.t)=0.0009
.nodeset v(xexpgen.xq2_54.s1)=0.0000 v(xexpgen.xq2_54.t)=0.0009 v(xexpgen.xq2_55.s1)=0.0000 v(xexpgen.xq2_55.t)=0.0009 v(xexpgen.xq2_56.s1)=0.0000 v(xexpgen.xq2_56.t)=0.0009
.nodeset v(xexpgen.xq2_57.s1)=0.0000 v(xexpgen.xq2_57.t)=0.0009 v(xexpgen.xq2_58.s1)=0.0000 v(xexpgen.xq2_58.t)=0.0009 v(xexpgen.xq2_59.s1)=0.0000 v(xexpgen.xq2_59.t)=0.0009
.nodeset v(xexpgen.xq2_60.s1)=0.0000 v(xexpgen.xq2_60.t)=0.0009 v(xexpgen.xq2_61.s1)=0.0000 v(xexpgen.xq2_61.t)=0.0009 v(xexpgen.xq2_62.s1)=0.0000 v(xexpgen.xq2_62.t)=0.0009
.nodeset v(xexpgen.xq2_63.s1)=0.0000 v(xexpgen.xq2_63.t)=0.0009 v(xexpgen.xq2_64.s1)=0.0000 v(xexpgen.xq2_64.t)=0.0009 v(xexpgen.xqi1a.s1)=0.0000 v(xexpgen.xqi1a.t)=0.0000
.nodeset v(xexpgen.xqi1b.s1)=0.0000 v(xexpgen.xqi1b.t)=0.0000 v(xexpgen.xqi1c.s1)=0.0000 v(xexpgen.xqi1c.t)=0.0000 v(xexpgen.xqi1d.s1)=0.0000 v(xexpgen.xqi1d.t)=0.0000
.nodeset v(xexpgen.xqi2a.s1)=0.0000 v(xexpgen.xqi2a.t)=0.0078 v(xexpgen.xqi2b.s1)=0.0000 v(xexpgen.xqi2b.t)=0.0078 v(xexpgen.xqi2c.s1)=0.0000 v(xexpgen.xqi2c.t)=0.0078
.nodeset v(xexpgen.xqi2d.s1)=0.0000 v(xexpgen.xqi2d.t)=0.0078 v(xexpgen.xqi3a.s1)=0.0000 v(xexpgen.xqi3a.t)=0.0490 v(xexpgen.xqi3b.s1)=0.0000 v(xexpgen.xqi3b.t)=0.0490
.nodeset v(xexpgen.xqi3c.s1)=0.0000 v(xexpgen.xqi3c.t)=0.0490 v(xexpgen.xqi3d.s1)=0.0000 v(xexpgen.xqi3d.t)=0.0490 v(xexpgen.xqi4a.s1)=0.0000 v(xexpgen.xqi4a.t)=0.0031
.nodeset v(xexpgen.xqi4b.s1)=0.0000 v(xexpgen.xqi4b.t)=0.0031 v(xexpgen.xqi4c.s1)=0.0000 v(xexpgen.xqi4c.t)=0.0031 v(xexpgen.xqi4d.s1)=0.0000 v(xexpgen.xqi4d.t)=0.0031
.nodeset v(xexpgen.xqi5a.s1)=0.0000 v(xexpgen.xqi5a.t)=0.0000 v(xexpgen.xqi5b.s1)=0.0000 v(xexpgen.xqi5b.t)=0.0000 v(xexpgen.xqi5c.s1)=0.0000 v(xexpgen.xqi5c.t)=0.0000
.nodeset v(xexpgen.xqi5d.s1)=0.0000 v(xexpgen.xqi5d.t)=0.0000 v(xexpgen.xr1.dt)=0.0000 v(xexpgen.xr2.dt)=0.0000 v(xexpgen.xrca.dt)=0.0000 v(xexpgen.xrcb.dt)=0.0000
.nodeset v(xexpgen.xrd.dt)=0.0000 v(xexpgen.xrptat.dt)=0.0000 v(xexpgen.xrrefb.dt)=0.0000 v(xexpgen.xrs1.dt)=0.0000 v(xexpgen.xrs2.dt)=0.0000 v(xexpgen.xrs3.dt)=0.0000
.nodeset v(xexpgen.xrs4.dt)=0.0000 v(xexpgen.xrvr.dt)=0.0000 v(xexpgen.ya)=0.7824 v(xexpgen.yb)=0.7773 v(xint.ce)=0.3797 v(xint.clamp)=0.0000
.nodeset v(xint.cp)=1.2814 v(xint.cpb)=0.7875 v(xint.dhigh)=1.6837 v(xint.enn)=0.0000 v(xint.fastn)=0.0000 v(xint.gf)=0.7741
.nodeset v(xint.mir)=0.7570 v(xint.mnd)=0.6712 v(xint.mpd)=1.0953 v(xint.park)=0.9235 v(xint.pb)=0.7634
.nodeset v(xint.rp)=0.7654 v(xint.sd8)=1.7074 v(xint.sx8)=1.7074 v(xint.tail)=0.4556 v(xint.tsw)=0.4486 v(xint.vrb)=0.7668
.nodeset v(xint.vref)=1.1459 v(xint.x)=0.9233 v(xint.xcm.1)=0.7000 v(xint.xqca.s1)=0.0000 v(xint.xqca.t)=0.0000 v(xint.xqcb.s1)=0.0000
.nodeset v(xint.xqcb.t)=0.0054 v(xint.te)=0.0010 v(xint.xqct.s1)=0.0000 v(xint.xqct.t)=0.0054 v(xint.xqn0.s1)=0.0000 v(xint.xqn0.t)=0.0008 v(xint.xqn1.s1)=0.0000 v(xint.xqn1.t)=0.0008 v(xint.xqn2.s1)=0.0000
.nodeset v(xint.xqn2.t)=0.0008 v(xint.xqn3.s1)=0.0000 v(xint.xqn3.t)=0.0008 v(xint.xqn4.s1)=0.0000 v(xint.xqn4.t)=0.0008 v(xint.xqn5.s1)=0.0000
.nodeset v(xint.xqn5.t)=0.0008 v(xint.xqn6.s1)=0.0000 v(xint.xqn6.t)=0.0008 v(xint.xqn7.s1)=0.0000 v(xint.xqn7.t)=0.0008 v(xint.xqn8.s1)=0.0000
.nodeset v(xint.xqn8.t)=0.0008 v(xint.xqn9.s1)=0.0000 v(xint.xqn9.t)=0.0008 v(xint.xqn10.s1)=0.0000 v(xint.xqn10.t)=0.0008 v(xint.xqn11.s1)=0.0000
.nodeset v(xint.xqn11.t)=0.0008 v(xint.xqn12.s1)=0.0000 v(xint.xqn12.t)=0.0008 v(xint.xqn13.s1)=0.0000 v(xint.xqn13.t)=0.0008 v(xint.xqn14.s1)=0.0000
.nodeset v(xint.xqn14.t)=0.0008 v(xint.xqn15.s1)=0.0000 v(xint.xqn15.t)=0.0008 v(xint.xqn16.s1)=0.0000 v(xint.xqn16.t)=0.0008 v(xint.xqn17.s1)=0.0000
.nodeset v(xint.xqn17.t)=0.0008 v(xint.xqn18.s1)=0.0000 v(xint.xqn18.t)=0.0008 v(xint.xqn19.s1)=0.0000 v(xint.xqn19.t)=0.0008 v(xint.xqn20.s1)=0.0000
.nodeset v(xint.xqn20.t)=0.0008 v(xint.xqn21.s1)=0.0000 v(xint.xqn21.t)=0.0008 v(xint.xqn22.s1)=0.0000 v(xint.xqn22.t)=0.0008 v(xint.xqn23.s1)=0.0000
.nodeset v(xint.xqn23.t)=0.0008 v(xint.xqp0.s1)=0.0000 v(xint.xqp0.t)=0.0013 v(xint.xqp1.s1)=0.0000 v(xint.xqp1.t)=0.0013 v(xint.xqp2.s1)=0.0000
.nodeset v(xint.xqp2.t)=0.0013 v(xint.xqp3.s1)=0.0000 v(xint.xqp3.t)=0.0013 v(xint.xqp4.s1)=0.0000 v(xint.xqp4.t)=0.0013 v(xint.xqp5.s1)=0.0000
.nodeset v(xint.xqp5.t)=0.0013 v(xint.xqp6.s1)=0.0000 v(xint.xqp6.t)=0.0013 v(xint.xqp7.s1)=0.0000 v(xint.xqp7.t)=0.0013 v(xint.xqp8.s1)=0.0000
.nodeset v(xint.xqp8.t)=0.0013 v(xint.xqp9.s1)=0.0000 v(xint.xqp9.t)=0.0013 v(xint.xqp10.s1)=0.0000 v(xint.xqp10.t)=0.0013 v(xint.xqp11.s1)=0.0000
.nodeset v(xint.xqp11.t)=0.0013 v(xint.xqp12.s1)=0.0000 v(xint.xqp12.t)=0.0013 v(xint.xqp13.s1)=0.0000 v(xint.xqp13.t)=0.0013 v(xint.xqp14.s1)=0.0000
.nodeset v(xint.xqp14.t)=0.0013 v(xint.xqp15.s1)=0.0000 v(xint.xqp15.t)=0.0013 v(xint.xqp16.s1)=0.0000 v(xint.xqp16.t)=0.0013 v(xint.xqp17.s1)=0.0000
.nodeset v(xint.xqp17.t)=0.0013 v(xint.xqp18.s1)=0.0000 v(xint.xqp18.t)=0.0013 v(xint.xqp19.s1)=0.0000 v(xint.xqp19.t)=0.0013 v(xint.xqp20.s1)=0.0000
.nodeset v(xint.xqp20.t)=0.0013 v(xint.xqp21.s1)=0.0000 v(xint.xqp21.t)=0.0013 v(xint.xqp22.s1)=0.0000 v(xint.xqp22.t)=0.0013 v(xint.xqp23.s1)=0.0000
.nodeset v(xint.xqp23.t)=0.0013 v(xint.xqrf.s1)=0.0000 v(xint.xqrf.t)=0.0105 v(xint.xrref.dt)=0.0000 v(xint.xrz.dt)=0.0000 v(xint.z)=0.7000
.nodeset v(vctrl)=0.7000 v(fb)=0.7000 v(mid)=0.7000 v(detn)=1.1900 v(ib_int)=0.7741 v(ib_buf)=0.9027
.nodeset v(ib_det)=0.7716 v(ib_vcm)=0.8043 v(iref)=0.9606
