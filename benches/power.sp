Echtap supply power at maximum gain, loop closed with no carrier
.include spice/echtap.spice
.include benches/fixture.inc
* agc_en high with no carrier: the integrator holds vctrl at its floor, which is maximum gain,
* and every block, the sink and the clamps included, draws its bias
.param vset_v=0.1 agc_from_v=0 agc_v={vdd} agc_on_s=0.1u fast_v={vdd} slow_from_s=1

* The run starts from zero and ramps the supply in 0.1 us, because no operating point of the
* closed loop converges from the junction start, by direct Newton or by gmin stepping. With no
* carrier the steps can be long, and vctrl is at its floor well before the power is averaged.
vsupply vdd 0 pwl(0 0 0.1u {vdd})
vsp srcp 0 dc 0
vsn srcn 0 dc 0

.control
tran 2n 3u 0 5n uic
meas tran supply_a avg i(vsupply) from=2.5u to=3u
meas tran supply_v avg v(vdd) from=2.5u to=3u
meas tran vctrl_v avg v(vctrl) from=2.5u to=3u
meas tran vctrl_early avg v(vctrl) from=2u to=2.5u
let power_mw = -supply_a * supply_v * 1e3
let drift_mv = 1e3 * abs(vctrl_v - vctrl_early)
echo "max_gain_mw = $&power_mw"
echo "vctrl_v = $&vctrl_v"
echo "vctrl_drift_mv = $&drift_mv"
.endc
.end
