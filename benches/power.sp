Echtap supply power at maximum gain
.include spice/echtap.spice
.include benches/fixture.inc
.param vset_v=0.1 agc_from_v=0 agc_v=0 agc_on_s=0 fast_v={vdd} slow_from_s=1

vsupply vdd 0 {vdd}
vvctrl vctrl_drive 0 dc 0.2
rvctrl vctrl_drive vctrl 100
vsp srcp 0 dc 0
vsn srcn 0 dc 0

.control
tran 0.1n 40n 0 0.1n
meas tran supply_a avg i(vsupply) from=20n to=40n
meas tran supply_v avg v(vdd) from=20n to=40n
let power_mw = -supply_a * supply_v * 1e3
echo "max_gain_mw = $&power_mw"
.endc
.end
