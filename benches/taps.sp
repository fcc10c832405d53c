Echtap tail currents against vctrl, generator loaded by the gm array
.param vset_v=0.1

vsupply vdd 0 {vdd}
iiref vdd iref dc 20u
* vctrl ramps slowly enough to be a DC sweep; a true DC sweep stalls on the cold,
* nearly idle npn13G2 at -40 C
vvctrl vctrl_drive 0 pwl(0 0.1 100u 1.3)
rvctrl vctrl_drive vctrl 100

* signal path idle, input port terminated
rsp xinp 0 50
rsn xinn 0 50
cinp xinp inp 100p
cinn xinn inn 100p
xattenuator inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n vcm 0 attenuator
xgm t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n e1 e2 e3 e4 e5 vgap vgan vcm ib_vcm vdd 0 gm_array
xbuffer vgap vgan outp outn ib_buf vdd 0 buffer
rload outp outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* tails through ammeters into the pairs' emitters
xexpgen vctrl iref tail1 tail2 tail3 tail4 tail5 ib_buf ib_det ib_int ib_vcm vdd 0 expgen
vt1 e1 tail1 0
vt2 e2 tail2 0
vt3 e3 tail3 0
vt4 e4 tail4 0
vt5 e5 tail5 0

* the loop, held open by agc_en so the bench drives vctrl
xdetector outp outn vset detp detn ib_det vdd 0 detector
xintegrator detp detn vctrl fast agc_en ib_int vdd 0 integrator
vvset vset_drive 0 dc {vset_v}
rvset vset_drive vset 1k
vagc agc_drive 0 0
ragc agc_drive agc_en 1k
vfast fast_drive 0 {vdd}
rfast fast_drive fast 1k

.control
tran 0.1u 100u 0 0.1u
let tail1 = i(vt1)
let tail2 = i(vt2)
let tail3 = i(vt3)
let tail4 = i(vt4)
let tail5 = i(vt5)
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(vctrl) tail1 tail2 tail3 tail4 tail5
.endc
.end
