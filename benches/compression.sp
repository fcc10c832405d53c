Echtap output compression at maximum gain, 2.7 GHz
.include spice/echtap.spice
.include benches/fixture.inc
.param vset_v=0.1 agc_from_v=0 agc_v=0 agc_on_s=0 fast_v={vdd} slow_from_s=1
.param freq=2.7e9

vsupply vdd 0 {vdd}
vvctrl vctrl_drive 0 dc 0.2
rvctrl vctrl_drive vctrl 100

vsp srcp 0 sin(0 1m {freq})
vsn srcn 0 sin(0 -1m {freq})

.save v(outp) v(outn)
.control
set noaskquit
let freq = 2.7e9
let omega = 2 * pi * freq

* input levels in dBm into 100 ohm, the first for the small-signal gain
let levels = vector(11)
let levels[0] = -40
let k = 1
while k < 11
  let levels[k] = -25 + k
  let k = k + 1
end
let pout = levels * 0
let gain = levels * 0

let k = 0
while k < 11
  * each side's source is half the open-circuit voltage of the port
  let amp = sqrt(2 * 100 * 1e-3 * 10^(levels[k] / 10))
  let ampn = -amp
  alter @vsp[sin] = [ 0 $&amp $&freq ]
  alter @vsn[sin] = [ 0 $&ampn $&freq ]
  * 37 steps a carrier period: at tt the 1 dB point is -8.16 dBm, against -8.11 dBm with 93 steps,
  * in half the time
  tran 10p 10n 0 10p
  linearize v(outp) v(outn)

  * fundamental over the last 20 periods
  let vout = v(outp) - v(outn)
  let first = length(time) - 1 - floor(20 / freq / 10e-12)
  let last = length(time) - 1
  let window = time[first,last]
  let segment = vout[first,last]
  let in_phase = 2 * mean(segment * cos(omega * window))
  let quadrature = 2 * mean(segment * sin(omega * window))
  let amplitude = sqrt(in_phase^2 + quadrature^2)
  let pout[k] = 10 * log10(amplitude^2 / 2 / 100 / 1e-3)
  let gain[k] = pout[k] - levels[k]
  let level_now = levels[k]
  let pout_now = pout[k]
  let gain_now = gain[k]
  echo "level $&level_now dBm: output $&pout_now dBm, gain $&gain_now dB"
  destroy
  let k = k + 1
end

* output power where the gain has fallen by 1 dB, interpolated between levels
let target = gain[0] - 1
let found = 0
let k = 2
while k < 11
  if found = 0
    if gain[k] < target
      let fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
      let p1db = pout[k - 1] + fraction * (pout[k] - pout[k - 1])
      let found = 1
    end
  end
  let k = k + 1
end
let gain_small = gain[0]
echo "gain_small_signal_db = $&gain_small"
if found = 1
  echo "output_p1db_dbm = $&p1db"
else
  echo "gain did not fall by 1 dB within the input levels"
  quit 1
end
.endc
.end
