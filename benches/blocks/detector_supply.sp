Detector reading of a fixed 900 MHz level through a 100 mV supply step

* The followers' outputs ride on the load, so the common mode of sigp and sign steps with vdd, as
* in the chain. The reading is in dB of the signal, from the detector's own slope at -1 and +1 dB
* around the 0.1 V rms setpoint, and each 20 ns average leaves the carrier's ripple out.
.param dvdd={vdd < 1.75 ? 0.1 : -0.1}

* supply and bias
vsupply vdd 0 pwl(0 {vdd} 200n {vdd} 210n {vdd + dvdd})
bib vdd ib i = 10u * (temper + 273.15) / 300.15
vset vsetsrc 0 0.1
rset vsetsrc vset 1k

* output stage model: followers of about 16 ohm, converter load 100 ohm and 0.5 pF per side
bcm cm 0 v = v(vdd) - 1.0
va1 a1 0 pwl(0 0.1664 60n 0.1664 60.1n 0.2095 120n 0.2095 120.1n 0.1867)
bsp spx cm v = 0.5 * v(a1) * sin(2 * pi * 0.9e9 * time)
bsn snx cm v = -0.5 * v(a1) * sin(2 * pi * 0.9e9 * time)
rsp spx sigp 16
rsn snx sign 16
rload sigp sign 100
cloadp sigp 0 0.5p
cloadn sign 0 0.5p

* integrator inputs
cinp detp 0 30f
cinn detn 0 30f

xdet sigp sign vset detp detn ib vdd 0 detector

.control
save v(detp) v(detn) v(vdd)
tran 20p 1.2u 0 50p
let reading = v(detp) - v(detn)
meas tran low avg reading from=40n to=60n
meas tran high avg reading from=100n to=120n
meas tran held avg reading from=180n to=200n
meas tran supply_before find v(vdd) at=199n
meas tran supply_after find v(vdd) at=1.19u
let slope = (high - low) / 2
let rise = (supply_after - supply_before) / 0.1

* worst 20 ns average after the step, and the last one
let worst_db = 0
let start = 210e-9
while start < 1.18e-6
  meas tran window avg reading from=$&start to=$&start+20e-9
  let shift = (window - held) / slope / rise
  if abs(shift) > abs(worst_db)
    let worst_db = shift
  end
  let start = start + 20e-9
end
let slope_mv_per_db = 1e3 * slope
let settled_db = shift
echo "slope_mv_per_db = $&slope_mv_per_db"
echo "worst_db = $&worst_db"
echo "settled_db = $&settled_db"
.endc
.end
