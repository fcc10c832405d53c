Echtap supply power at maximum gain, loop closed with no carrier
.include spice/echtap.spice
.include benches/fixture.inc
* agc_en high with no carrier: the integrator holds vctrl at its floor, which is maximum gain,
* and every block, the sink and the clamps included, draws its bias
.param vset_v=0.1 agc_from_v={vdd} agc_v={vdd} agc_on_s=0 fast_v={vdd} slow_from_s=1

vsupply vdd 0 {vdd}
vsp srcp 0 dc 0
vsn srcn 0 dc 0

.control
tran 0.1n 100n 0 0.1n
meas tran supply_a avg i(vsupply) from=60n to=100n
meas tran supply_v avg v(vdd) from=60n to=100n
meas tran vctrl_v avg v(vctrl) from=60n to=100n
let power_mw = -supply_a * supply_v * 1e3
echo "max_gain_mw = $&power_mw"
echo "vctrl_v = $&vctrl_v"
.endc
.end
