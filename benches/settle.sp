Echtap fast-mode acquisition, 900 MHz tone from -20 to -4 dBm
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and sixteen steps a carrier period: together they halve the
* run time, and the settled level agrees within 0.01 dB with 1e-4 and 22 steps (level bench at tt)
.option reltol=1e-3
.param vset_v=0.1 agc_from_v={vdd} agc_v={vdd} agc_on_s=0 fast_v={vdd} slow_from_s=1
* source EMF in volts peak, differential, for a given available power into 100 ohm
* The operating point has no carrier, so the integrator starts on its rail. The step waits
* 1.1 us, which lets the loop level the first tone at every corner.
.param f0=0.9e9 t_step=1.1u
.param emf_low={2*sqrt(2*100*1e-3*10**(-20/10))}
.param emf_high={2*sqrt(2*100*1e-3*10**(-4/10))}

vsupply vdd 0 {vdd}

* the step is added in phase, at a whole number of carrier periods
vsp1 sp1 0 sin(0 {emf_low/2} {f0})
vsp2 srcp sp1 sin(0 {(emf_high-emf_low)/2} {f0} {t_step})
vsn1 sn1 0 sin(0 {-emf_low/2} {f0})
vsn2 srcn sn1 sin(0 {-(emf_high-emf_low)/2} {f0} {t_step})
vmark mark 0 pwl(0 0 {t_step} 0 {t_step+1p} 1)
vcarrier carrier 0 dc {f0}

.save v(outp) v(outn) v(mark) v(carrier) v(vctrl) v(vdd)
.save v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5)
.control
tran 70p 2.3u 0 70p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vout mark v(carrier) v(vctrl) v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5) v(outp) v(outn)
.endc
.end
