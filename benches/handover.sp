Echtap hand-over between manual control and the loop, 900 MHz tone above the setpoint
.include spice/echtap.spice
* SPICE's usual relative tolerance and ten steps a carrier period. At tt the level bench settles
* to -10.134 dBm with ten steps, -10.138 dBm with sixteen and -10.173 dBm with eight, and with
* 1e-4 and 22 steps it agreed with sixteen within 0.01 dB; ten take 0.65 of sixteen's time.
.option reltol=1e-3

.param vset_v=0.1 f0=0.9e9 t_on=0.4u t_off=1.6u t_end=2.3u
.param emf={2*sqrt(2*100*1e-3*10**(-8/10))}

vsupply vdd 0 {vdd}

* reference current and setpoint through real source impedances
xdut inp inn outp outn vctrl vset iref fast agc_en vdd 0 echtap
iiref vdd iref dc 20u
vvset vset_drive 0 dc {vset_v}
rvset vset_drive vset 1k

* converter: 100 ohm differential, 0.5 pF per side
rload outp outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* mode pins, 1.8 V CMOS through 1 kohm with 1 ns edges: fast mode, agc_en high from t_on to t_off
vfast fast_drive 0 dc {vdd}
rfast fast_drive fast 1k
vagc agc_drive 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vdd} {t_off} {vdd} {t_off + 1n} 0)
ragc agc_drive agc_en 1k

* user's control voltage: a resistor-ladder DAC of 10 kohm output impedance stays connected
* throughout. Against the expgen's input of about 180 kohm it holds vctrl within a few mV of its
* code, while 1 uA from the integrator would already show as 10 mV.
.param vuser=0.55
vdac dac 0 dc {vuser}
rdac dac vctrl 10k

* 100 ohm differential input port, AC-coupled as the driver does
vsp srcp 0 sin(0 {emf/2} {f0})
vsn srcn 0 sin(0 {-emf/2} {f0})
rsp srcp xinp 50
rsn srcn xinn 50
cinp xinp inp 100p
cinn xinn inn 100p

.save v(outp) v(outn) v(vctrl) v(dac)
.control
tran 111p 2.3u 0 111p
let vout = v(outp) - v(outn)
let drift = abs(v(vctrl) - v(dac))
let on = 0.4u
let off = 1.6u
let stop = 2.3u
let failed = 0

* manual mode before and after the loop: the first 0.2 us, and 0.6 us after agc_en falls, are settling
let drift1 = -1
let drift2 = -1
meas tran drift1 max drift from=0.2u to=0.4u
meas tran drift2 max drift from=2.2u to=2.3u
if drift1 < 0 or drift2 < 0
  let failed = 1
end
let drift_mv = 1000 * drift1
if drift2 > drift1
  let drift_mv = 1000 * drift2
end

* settled levels: the last 0.1 us of each phase
let rms = -1
meas tran rms rms vout from=0.3u to=0.4u
let level_manual = 10 * log10(rms^2 / 100 / 1e-3)
if rms <= 0
  let failed = 1
end
let rms = -1
meas tran rms rms vout from=1.5u to=1.6u
let level_loop = 10 * log10(rms^2 / 100 / 1e-3)
if rms <= 0
  let failed = 1
end
let rms = -1
meas tran rms rms vout from=2.2u to=2.3u
let level_end = 10 * log10(rms^2 / 100 / 1e-3)
if rms <= 0
  let failed = 1
end

* excursion outside the span between the levels before and after each hand-over, in windows
* of ten carrier periods
let window = 10 / 0.9e9
let count = floor((stop - on) / window)
let excursion = 0
let k = 0
while k < count
  let from = on + k * window
  let to = from + window
  let rms = -1
  meas tran rms rms vout from=$&from to=$&to
  if rms <= 0
    let failed = 1
  end
  let level = 10 * log10(rms^2 / 100 / 1e-3)
  let before = level_manual
  let after = level_loop
  if from ge off
    let before = level_loop
    let after = level_end
  end
  let high = before
  let low = after
  if after > before
    let high = after
    let low = before
  end
  if level - high > excursion
    let excursion = level - high
  end
  if low - level > excursion
    let excursion = low - level
  end
  let k = k + 1
end

if failed = 0
  echo "manual_drift_mv = $&drift_mv"
  echo "excursion_db = $&excursion"
  echo "level_manual_dbm = $&level_manual"
  echo "level_loop_dbm = $&level_loop"
  let loop_error = abs(level_loop + 10)
  echo "loop_error_db = $&loop_error"
  echo "level_end_dbm = $&level_end"
else
  echo "handover: a measure failed"
end
.endc
.end
