Echtap recovery at 900 MHz from the top clamp of vctrl
.include spice/echtap.spice
.include benches/fixture.inc
* The sign-off's tighter tolerance stays here. With SPICE's usual tolerance the recovery at
* slow_cold came out 0.12 us later (0.944 against at most 0.822 us), on a level that crawls up to
* the band's edge, so the looser run was not accurate enough for this row.
.param vset_v=0.1 agc_from_v={vdd} agc_v={vdd} agc_on_s=0 fast_v={vdd} slow_from_s=1

* The tone starts at -20 dBm, so the loop has begun to level before it rises to +2 dBm at 0.3 us.
* That is above the setpoint even at minimum gain, so vctrl runs to its clamp, which it reaches
* about 1 us later at slow_cold. At 1.6 us the tone falls by 16 dB to -14 dBm. Every change is a
* whole number of carrier periods from zero, so the sources stay in phase.
.param f0=0.9e9
.param emf1={2*sqrt(2*100*1e-3*10**(-20/10))}
.param emf2={2*sqrt(2*100*1e-3*10**(2/10))}
.param emf3={2*sqrt(2*100*1e-3*10**(-14/10))}

vsupply vdd 0 {vdd}

vsp1 sp1 0 sin(0 {emf1/2} {f0})
vsp2 sp2 sp1 sin(0 {(emf2-emf1)/2} {f0} 0.3u)
vsp3 srcp sp2 sin(0 {(emf3-emf2)/2} {f0} 1.6u)
vsn1 sn1 0 sin(0 {-emf1/2} {f0})
vsn2 sn2 sn1 sin(0 {-(emf2-emf1)/2} {f0} 0.3u)
vsn3 srcn sn2 sin(0 {-(emf3-emf2)/2} {f0} 1.6u)

.save v(outp) v(outn) v(vctrl) v(vdd)
.save v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5)
.control
tran 50p 2.8u 0 50p
set wr_singlescale
set wr_vecnames
wrdata windup.txt v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5) v(outp) v(outn)
let vout = v(outp) - v(outn)
let window = 10 / 0.9e9
let failed = 0

* vctrl at the clamp, just before the fall
let vtop = -1
meas tran vtop avg v(vctrl) from=1.55u to=1.6u

* recovery from the clamp: within 1 dB of the setpoint, -10 dBm, to the end of the run
let last = 0
let k = 0
while k < 108
  let from = 1.6u + k * window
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
let recovery_us = 1e6 * (last - 1.6u)
if last ge 2.7u
  let failed = 1
end

if failed = 0 and vtop > 0
  echo "recovery_us = $&recovery_us"
  echo "vctrl_top_v = $&vtop"
else
  echo "windup: a level did not settle inside the run, or a measure failed"
end
.endc
.end
