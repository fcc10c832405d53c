Echtap fast-mode loop stability, +2 dB input step at the setpoint
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and ten steps a carrier period. At tt the level bench settles
* to -10.134 dBm with ten steps, -10.138 dBm with sixteen and -10.173 dBm with eight, and with
* 1e-4 and 22 steps it agreed with sixteen within 0.01 dB; ten take 0.65 of sixteen's time.
.option reltol=1e-3
.param vset_v=0.1 agc_from_v={vdd} agc_v={vdd} agc_on_s=0 fast_v={vdd} slow_from_s=1
* The operating point has no carrier, so the integrator starts on its rail. The tone starts at
* -20 dBm and rises to -12 dBm at 0.3 us, because -12 dBm at maximum gain from the first instant
* stopped SPICE on 'timestep too small' at 5.6 ns at fast_hot with ten steps a period. The step
* waits until 1.1 us, which lets the loop level the tone at every corner.
.param f0=0.9e9 t_start=0.3u t_step=1.1u
.param emf_start={2*sqrt(2*100*1e-3*10**(-20/10))}
.param emf_low={2*sqrt(2*100*1e-3*10**(-12/10))}
.param emf_high={2*sqrt(2*100*1e-3*10**(-10/10))}

vsupply vdd 0 {vdd}

vsp0 sp0 0 sin(0 {emf_start/2} {f0})
vsp1 sp1 sp0 sin(0 {(emf_low-emf_start)/2} {f0} {t_start})
vsp2 srcp sp1 sin(0 {(emf_high-emf_low)/2} {f0} {t_step})
vsn0 sn0 0 sin(0 {-emf_start/2} {f0})
vsn1 sn1 sn0 sin(0 {-(emf_low-emf_start)/2} {f0} {t_start})
vsn2 srcn sn1 sin(0 {-(emf_high-emf_low)/2} {f0} {t_step})
vmark mark 0 pwl(0 0 {t_step} 0 {t_step+1p} 1)
vcarrier carrier 0 dc {f0}

.save v(outp) v(outn) v(mark) v(carrier) v(vctrl)
.control
tran 111p 2.1u 0 111p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata stability.txt vout mark v(carrier)
.endc
.end
