Detector and integrator: output level at which the fast loop settles, 1.9 GHz, setpoint 0.1 V
* The loop is closed through a behavioural gain stage in the testbench, so the level where
* vctrl stops moving is read from vctrl through the stage's own law. The detector loads the
* 50 ohm sources by under 0.01 dB, and an rms measure of the sampled sine would be worse.

.param f0=1.9e9 slope_db=100 vmid=0.3 level0=0.1
.csparam slope_db={slope_db} vmid={vmid}

* supply, bias and setpoint
vdd vdd 0 {vdd}
bibd vdd ibd i = 10u * (temper + 273.15) / 300.15
bibi vdd ibi i = 10u * (temper + 273.15) / 300.15
vsetsrc vsetsrc 0 0.1
rset vsetsrc vset 1k

* mode pins high: loop closed, fast
vfast fastsrc 0 {vdd}
rfast fastsrc fast 1k
ven ensrc 0 {vdd}
ren ensrc agc_en 1k

* gain stage: 0.1 V rms at vctrl = vmid, held within 12 dB of that
* The steep slope settles the loop soon after the integrator leaves the rail it sits on at
* the operating point, where the detector sees no carrier.
vcm cm 0 {vdd - 1.1}
bsp spx cm v = 0.5 * sqrt(2) * level0 * pow(10, -max(-12, min(12, slope_db * (v(vctrl) - vmid))) / 20) * sin(2 * pi * f0 * time)
bsn snx cm v = -0.5 * sqrt(2) * level0 * pow(10, -max(-12, min(12, slope_db * (v(vctrl) - vmid))) / 20) * sin(2 * pi * f0 * time)
rsp spx sigp 50
rsn snx sign 50

* expgen load on vctrl
rl vctrl vl 60k
vl vl 0 0.6
cl vctrl 0 1p

xdet sigp sign vset detp detn ibd vdd 0 detector
xint detp detn vctrl fast agc_en ibi vdd 0 integrator

.control
save v(vctrl)
tran 50p 1100n 0 50p

* a failed measure keeps its old value
let early = -1
let late = -1
meas tran early avg v(vctrl) from=900n to=1000n
meas tran late avg v(vctrl) from=1000n to=1100n

* level in dB from the gain stage's law, valid inside its 12 dB
let limit = 11 / slope_db
if early > 0 and late > 0 and abs(late - vmid) < limit
  let error_db = -slope_db * (late - vmid)
  let drift_db = -slope_db * (late - early)
  echo "level_error_db = $&error_db"
  echo "drift_db = $&drift_db"
  echo "vctrl_v = $&late"
else
  echo "balance: vctrl did not settle inside the gain stage's range"
end
.endc

.end
