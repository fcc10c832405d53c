Echtap two-tone intercept at minimum gain near 2.7 GHz
.include spice/echtap.spice
.include benches/fixture.inc
.param vset_v=0.1 agc_from_v=0 agc_v=0 agc_on_s=0 fast_v={vdd} slow_from_s=1
.param f1=2.70e9 f2=2.71e9 tone_dbm=-15
.param emf={2*sqrt(2*100*1e-3*10**(tone_dbm/10))}

vsupply vdd 0 {vdd}
vvctrl vctrl_drive 0 dc 1.2
rvctrl vctrl_drive vctrl 100

vsp1 sp1 0 sin(0 {emf/2} {f1})
vsp2 srcp sp1 sin(0 {emf/2} {f2})
vsn1 sn1 0 sin(0 {-emf/2} {f1})
vsn2 srcn sn1 sin(0 {-emf/2} {f2})
vpin pin 0 dc {tone_dbm}

.save v(outp) v(outn) v(pin)
* 37 steps a period of the upper tone: at tt the intercept is 14.412 dBm, against 14.408 dBm with
* 74 steps, in under half the time
.control
tran 10p 140n 0 10p
let vout = v(outp) - v(outn)
let pin_dbm = v(pin)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt vout pin_dbm
.endc
.end
