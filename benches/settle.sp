Echtap attack and release, 900 MHz tone from -20 to -4 dBm and back, then the same attack in slow mode
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and ten steps a carrier period. At tt the level bench settles
* to -10.134 dBm with ten steps, -10.138 dBm with sixteen and -10.173 dBm with eight, and with
* 1e-4 and 22 steps it agreed with sixteen within 0.01 dB; ten take 0.65 of sixteen's time.
.option reltol=1e-3
.param vset_v=0.1 agc_from_v=0 agc_v={vdd} agc_on_s=20n fast_v={vdd} slow_from_s=3.3u
* The run starts in manual mode with vctrl held at 0.53 V, where the loop settles on the -20 dBm
* tone at every corner (0.519 V at fast_hot to 0.544 V at tt), and the loop takes over at 20 ns.
* The step comes at 0.5 us. The tone falls back to -20 dBm at 1.7 us, and the release is judged
* over the 1.6 us after it, because at slow_cold the level is still 1 dB low 1 us after the fall.
* Fast falls at 3.3 us, and the same step comes at 3.4 us in slow mode. The run's length after it
* follows the slow loop's speed at this temperature.
.include benches/preset.inc
vvpre vpre 0 dc 0.53
.param f0=0.9e9 t_step=0.5u t_fall=1.7u t_switch=3.3u t_slow=3.4u
* source EMF in volts peak, differential, for a given available power into 100 ohm
.param emf_low={2*sqrt(2*100*1e-3*10**(-20/10))}
.param emf_high={2*sqrt(2*100*1e-3*10**(-4/10))}

vsupply vdd 0 {vdd}

* the step is added in phase, at a whole number of carrier periods
vsp1 sp1 0 sin(0 {emf_low/2} {f0})
vsp2 sp2 sp1 sin(0 {(emf_high-emf_low)/2} {f0} {t_step})
vsp3 sp3 sp2 sin(0 {-(emf_high-emf_low)/2} {f0} {t_fall})
vsp4 srcp sp3 sin(0 {(emf_high-emf_low)/2} {f0} {t_slow})
vsn1 sn1 0 sin(0 {-emf_low/2} {f0})
vsn2 sn2 sn1 sin(0 {-(emf_high-emf_low)/2} {f0} {t_step})
vsn3 sn3 sn2 sin(0 {(emf_high-emf_low)/2} {f0} {t_fall})
vsn4 srcn sn3 sin(0 {-(emf_high-emf_low)/2} {f0} {t_slow})
vmark mark 0 pwl(0 0 {t_step} 0 {t_step+1p} 1)
vfall fall 0 pwl(0 0 {t_fall} 0 {t_fall+1p} 1)
vswitch switch 0 pwl(0 0 {t_switch} 0 {t_switch+1p} 1)
vslow slow 0 pwl(0 0 {t_slow} 0 {t_slow+1p} 1)
btemp celsius 0 v = temper
vcarrier carrier 0 dc {f0}

.save v(outp) v(outn) v(mark) v(fall) v(switch) v(slow) v(hold) v(celsius) v(carrier) v(vctrl) v(vdd)
.save v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5)
.control
* slow settling at -40 C and above, with a final microsecond for the fit of its final level
op
let celsius = v(celsius)
let stop = 3.4u + 6u
if celsius > 0
  let stop = 3.4u + 3.9u
end
tran 111p $&stop 0 111p
let vout = v(outp) - v(outn)
let enable = 1 - v(hold)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vout mark fall switch slow enable v(carrier) v(vctrl) v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5) v(outp) v(outn)
.endc
* every npn13G2's collector and emitter, written to npn.raw
.include build/netlist/npn_record.inc
.end
