* Echtap top level: dB-linear VGA with its AGC loop

.subckt echtap inp inn outp outn vctrl vset iref fast agc_en vdd vss

* signal path
xattenuator inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n vcm vss attenuator
xgm t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n tail1 tail2 tail3 tail4 tail5 vgap vgan vcm ib_vcm vdd vss gm_array
xbuffer vgap vgan outp outn ib_buf vdd vss buffer

* control
xexpgen vctrl iref tail1 tail2 tail3 tail4 tail5 ib_buf ib_det ib_int ib_vcm vdd vss expgen
xdetector outp outn vset detp detn ib_det vdd vss detector
xintegrator detp detn vctrl fast agc_en ib_int vdd vss integrator

.ends echtap
