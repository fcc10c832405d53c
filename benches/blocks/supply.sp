Echtap signal path: open-loop gain, tail currents, vcm and detector against a 100 mV supply step

* The chain of the gain bench with vctrl held where the slow loop tracks -12 dBm at 900 MHz, so
* whatever moves here is the signal path's own supply sensitivity and not the loop's. The tails
* reach the gm pairs through 0 V sources, and the detector gets its bias through one, to read
* their currents.
.option noopiter gminfactor=2
.param vset_v=0.1
.param dvdd={vdd < 1.75 ? 0.1 : -0.1}

* the supply steps by 100 mV towards the middle of its range, as in the agc_slow bench
vsupply vdd_dc 0 dc {vdd}
vstep vdd vdd_dc pwl(0 0 100n 0 110n {dvdd})
bstep stepsize 0 v = {dvdd}
iiref vdd iref dc 20u
vvset vset_drive 0 dc {vset_v}
rvset vset_drive vset 1k
bvctrl vctrl_drive 0 v = 0.786 - 0.72m * (temper - 27)
rvctrl vctrl_drive vctrl 100

* 100 ohm differential input port, AC-coupled as the driver does
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp xinp 50
rsn srcn xinn 50
cinp xinp inp 100p
cinn xinn inn 100p

xattenuator inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n vcm 0 attenuator
xgm t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n pair1 pair2 pair3 pair4 pair5 vgap vgan vcm ib_vcm vdd 0 gm_array
xbuffer vgap vgan outp outn ib_buf vdd 0 buffer
xexpgen vctrl iref tail1 tail2 tail3 tail4 tail5 ib_buf ib_det ib_int ib_vcm vdd 0 expgen
xdetector outp outn vset detp detn ib_det_in vdd 0 detector
vdetector ib_det ib_det_in 0
vtail1 pair1 tail1 0
vtail2 pair2 tail2 0
vtail3 pair3 tail3 0
vtail4 pair4 tail4 0
vtail5 pair5 tail5 0

* converter: 100 ohm differential, 0.5 pF per side
rload outp outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* the integrator's bias input, about 0.6 V at its 10 uA
rib ib_int 0 60k

.control
* Scalars are kept in variables, because every analysis opens a plot of its own.

* operating point and gain at 900 MHz before the step
op
let value = i(vtail1) + i(vtail2) + i(vtail3) + i(vtail4) + i(vtail5)
set tails_before = $&value
set vcm_before = $&v(vcm)
let value = i(vdetector)
set detector_before = $&value
set supply_before = $&v(vdd)
let value = v(vdd) + v(stepsize)
set supply_after = $&value
ac lin 1 0.9e9 0.9e9
let value = db(2 * (v(outp) - v(outn)) / (v(srcp) - v(srcn)))
set gain_before = $&value

* the same after the step
alter vsupply dc = $supply_after
op
let value = i(vtail1) + i(vtail2) + i(vtail3) + i(vtail4) + i(vtail5)
set tails_after = $&value
set vcm_after = $&v(vcm)
let value = i(vdetector)
set detector_after = $&value
let rise = v(stepsize) / 0.1
set rise = $&rise
ac lin 1 0.9e9 0.9e9
let value = db(2 * (v(outp) - v(outn)) / (v(srcp) - v(srcn)))
set gain_after = $&value
alter vsupply dc = $supply_before

* the step in time: each tap is weighted by its input's ladder loss, 6.02 dB a tap, which follows
* the open-loop gain at 900 MHz through the step
tran 0.5n 400n 0 1n
let weighted = i(vtail1) + 0.5 * i(vtail2) + 0.25 * i(vtail3) + 0.125 * i(vtail4) + 0.0625 * i(vtail5)
meas tran weighted_before avg weighted from=90n to=99n
let weighted_db = db(weighted / weighted_before)
meas tran weighted_low min weighted_db from=100n to=400n
meas tran weighted_high max weighted_db from=100n to=400n
meas tran vcm_lagging find v(vcm) at=150n
meas tran vcm_settled find v(vcm) at=400n

* every figure per 100 mV of supply rise
let gain_db = ($gain_after - $gain_before) / $rise
let tails_db = db($tails_after / $tails_before) / $rise
let vcm_mv = 1e3 * ($vcm_after - $vcm_before) / $rise
let detector_bias_db = db($detector_after / $detector_before) / $rise
let transient_db = max(abs(weighted_low), abs(weighted_high))
let vcm_lag_mv = 1e3 * abs(vcm_lagging - vcm_settled)
echo "gain_db = $&gain_db"
echo "tails_db = $&tails_db"
echo "vcm_mv = $&vcm_mv"
echo "detector_bias_db = $&detector_bias_db"
echo "transient_db = $&transient_db"
echo "vcm_lag_mv = $&vcm_lag_mv"
.endc
.end
