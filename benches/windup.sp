Echtap recovery at 900 MHz from the top clamp of vctrl
.include spice/echtap.spice
.include benches/fixture.inc
* The sign-off's tighter tolerance and 50 ps steps stay here. With SPICE's usual tolerance the
* recovery at slow_cold came out 0.12 us later (0.944 against 0.822 us), on a level that crawls up
* to the band's edge, and ten steps a carrier period moved the fast_hot recovery from 1.03 to
* 1.07 us.
.param vset_v=0.1 agc_from_v=0 agc_v={vdd} agc_on_s=20n fast_v={vdd} slow_from_s=1

* The run starts in manual mode with vctrl held at 1.15 V, below the top clamp at every corner
* (1.21 V at slow_cold, 1.31 V at fast_hot), so the off taps start from their DC state, as after a
* long stay at minimum gain. The loop takes over at 20 ns. The tone is +2 dBm from the start,
* above the setpoint even at minimum gain, so vctrl runs to its clamp within about 0.1 us and
* stays there for about 0.5 us. At 0.6 us the tone falls by 16 dB to -14 dBm, a whole number of
* carrier periods from zero, so the sources stay in phase.
.include benches/preset.inc
vvpre vpre 0 dc 1.15
.param f0=0.9e9
.param emf1={2*sqrt(2*100*1e-3*10**(2/10))}
.param emf2={2*sqrt(2*100*1e-3*10**(-14/10))}

vsupply vdd 0 {vdd}

vsp1 sp1 0 sin(0 {emf1/2} {f0})
vsp2 srcp sp1 sin(0 {(emf2-emf1)/2} {f0} 0.6u)
vsn1 sn1 0 sin(0 {-emf1/2} {f0})
vsn2 srcn sn1 sin(0 {-(emf2-emf1)/2} {f0} 0.6u)

.save v(outp) v(outn) v(vctrl) v(vdd)
.save v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5)
.control
tran 50p 1.8u 0 50p
set wr_singlescale
set wr_vecnames
wrdata windup.txt v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5) v(outp) v(outn)
let vout = v(outp) - v(outn)
let window = 10 / 0.9e9
let failed = 0

* vctrl at the clamp, just before the fall
let vtop = -1
meas tran vtop avg v(vctrl) from=0.55u to=0.6u

* recovery from the clamp: within 1 dB of the setpoint, -10 dBm, to the end of the run
let last = 0
let k = 0
while k < 108
  let from = 0.6u + k * window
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
let recovery_us = 1e6 * (last - 0.6u)
if last ge 1.7u
  let failed = 1
end

if failed = 0 and vtop > 0
  echo "recovery_us = $&recovery_us"
  echo "vctrl_top_v = $&vtop"
else
  echo "windup: a level did not settle inside the run, or a measure failed"
end
.endc
* every npn13G2's collector and emitter, written to npn.raw
.include build/netlist/npn_record.inc
.end
