Echtap start-up from a 1 us supply ramp
.include spice/echtap.spice
.include benches/fixture.inc
.param vset_v=0.1 agc_from_v=0 agc_v=0 agc_on_s=0 fast_v={vdd} slow_from_s=1

vsupply vdd 0 pwl(0 0 1u {vdd})
vmark mark 0 pwl(0 0 1u 0 {1u+1p} 1)
vvctrl vctrl_drive 0 dc 0.7
rvctrl vctrl_drive vctrl 100
vsp srcp 0 dc 0
vsn srcn 0 dc 0

* the summed tail current, seen as the drop across the shared load
.save v(vdd) v(xdut.vgap) v(xdut.vgan) v(mark)
.control
tran 2n 4u 0 2n uic
let drop = 2 * v(vdd) - v(xdut.vgap) - v(xdut.vgan)
set wr_singlescale
set wr_vecnames
wrdata startup.txt drop mark
.endc
.end
