Echtap fast-mode loop stability, +2 dB input step at the setpoint
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and ten steps a carrier period. At tt the level bench settles
* to -10.134 dBm with ten steps, -10.138 dBm with sixteen and -10.173 dBm with eight, and with
* 1e-4 and 22 steps it agreed with sixteen within 0.01 dB; ten take 0.65 of sixteen's time.
.option reltol=1e-3
.param vset_v=0.1 agc_from_v=0 agc_v={vdd} agc_on_s=20n fast_v={vdd} slow_from_s=1
* The run starts in manual mode with vctrl held where the loop settles on the -12 dBm tone, and
* the loop takes over at 20 ns.
.include benches/preset.inc
.include benches/preset_12dbm.inc
* The step comes at 0.6 us, once the loop has levelled the tone at every corner.
.param f0=0.9e9 t_step=0.6u
.param emf_low={2*sqrt(2*100*1e-3*10**(-12/10))}
.param emf_high={2*sqrt(2*100*1e-3*10**(-10/10))}

vsupply vdd 0 {vdd}

vsp1 sp1 0 sin(0 {emf_low/2} {f0})
vsp2 srcp sp1 sin(0 {(emf_high-emf_low)/2} {f0} {t_step})
vsn1 sn1 0 sin(0 {-emf_low/2} {f0})
vsn2 srcn sn1 sin(0 {-(emf_high-emf_low)/2} {f0} {t_step})
vmark mark 0 pwl(0 0 {t_step} 0 {t_step+1p} 1)
vcarrier carrier 0 dc {f0}

.save v(outp) v(outn) v(mark) v(hold) v(carrier) v(vctrl)
.control
tran 111p 1.6u 0 111p
let vout = v(outp) - v(outn)
let enable = 1 - v(hold)
set wr_singlescale
set wr_vecnames
wrdata stability.txt vout mark enable v(carrier)
.endc
.end
