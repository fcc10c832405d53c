Echtap release at 900 MHz: a 16 dB fall from the levelled loop, then from the top clamp
.include spice/echtap.spice
.include benches/fixture.inc
* The sign-off's tighter tolerance and 22 steps a carrier period stay here: with SPICE's usual
* tolerance the -4 dBm start at maximum gain stopped on 'timestep too small' at fast_hot.
.param vset_v=0.1 agc_from_v={vdd} agc_v={vdd} agc_on_s=0 fast_v={vdd} slow_from_s=1

* The tone starts at -4 dBm and falls to -20 dBm at 1.2 us. At 2.2 us it rises to +2 dBm, which
* is above the setpoint even at minimum gain, so vctrl runs to its clamp. At 2.9 us it falls to
* -14 dBm. Every change is a whole number of carrier periods from zero, so the sources stay in phase.
.param f0=0.9e9
.param emf1={2*sqrt(2*100*1e-3*10**(-4/10))}
.param emf2={2*sqrt(2*100*1e-3*10**(-20/10))}
.param emf3={2*sqrt(2*100*1e-3*10**(2/10))}
.param emf4={2*sqrt(2*100*1e-3*10**(-14/10))}

vsupply vdd 0 {vdd}

vsp1 sp1 0 sin(0 {emf1/2} {f0})
vsp2 sp2 sp1 sin(0 {(emf2-emf1)/2} {f0} 1.2u)
vsp3 sp3 sp2 sin(0 {(emf3-emf2)/2} {f0} 2.2u)
vsp4 srcp sp3 sin(0 {(emf4-emf3)/2} {f0} 2.9u)
vsn1 sn1 0 sin(0 {-emf1/2} {f0})
vsn2 sn2 sn1 sin(0 {-(emf2-emf1)/2} {f0} 1.2u)
vsn3 sn3 sn2 sin(0 {-(emf3-emf2)/2} {f0} 2.2u)
vsn4 srcn sn3 sin(0 {-(emf4-emf3)/2} {f0} 2.9u)

.save v(outp) v(outn) v(vctrl) v(vdd)
.save v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5)
.control
tran 50p 4.1u 0 50p
set wr_singlescale
set wr_vecnames
wrdata windup.txt v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5) v(outp) v(outn)
let vout = v(outp) - v(outn)
let window = 10 / 0.9e9
let failed = 0

* vctrl at the clamp, just before the second fall
let vtop = -1
meas tran vtop avg v(vctrl) from=2.85u to=2.9u

* release from the levelled loop: within 1 dB of the level over the last 0.1 us before 2.2 us
let rms = -1
meas tran rms rms vout from=2.1u to=2.2u
if rms <= 0
  let failed = 1
end
let final = 10 * log10(rms^2 / 100 / 1e-3)
let last = 0
let k = 0
while k < 90
  let from = 1.2u + k * window
  let to = from + window
  let rms = -1
  meas tran rms rms vout from=$&from to=$&to
  if rms <= 0
    let failed = 1
  end
  let level = 10 * log10(rms^2 / 100 / 1e-3)
  if abs(level - final) > 1
    let last = to
  end
  let k = k + 1
end
let release_us = 1e6 * (last - 1.2u)
if last ge 2.1u
  let failed = 1
end

* recovery from the clamp: within 1 dB of the setpoint, -10 dBm, to the end of the run
let last = 0
let k = 0
while k < 108
  let from = 2.9u + k * window
  let to = from + window
  let rms = -1
  meas tran rms rms vout from=$&from to=$&to
  if rms <= 0
    let failed = 1
  end
  let level = 10 * log10(rms^2 / 100 / 1e-3)
  if abs(level + 10) > 1
    let last = to
  end
  let k = k + 1
end
let recovery_us = 1e6 * (last - 2.9u)
if last ge 4.0u
  let failed = 1
end

if failed = 0 and vtop > 0
  echo "recovery_us = $&recovery_us"
  echo "release_us = $&release_us"
  echo "vctrl_top_v = $&vtop"
else
  echo "windup: a level did not settle inside the run, or a measure failed"
end
.endc
.end
