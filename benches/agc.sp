Echtap levelling from power-up, -12 dBm at 1.9 GHz, setpoint -10 dBm
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and sixteen steps a carrier period: together they halve the
* run time, and the settled level agrees within 0.01 dB with 1e-4 and 22 steps (level bench at tt)
.option reltol=1e-3
* agc_en follows the supply ramp. At slow_cold the level still closes in by about 0.06 dB per
* 100 ns at 1.8 us, so the run lasts 2.3 us before its final 200 ns are averaged.
.param vset_v=0.1 agc_from_v=0 agc_v={vdd} agc_on_s=0.1u fast_v={vdd} slow_from_s=1
.param f0=1.9e9
.param emf={2*sqrt(2*100*1e-3*10**(-12/10))}

vsupply vdd 0 pwl(0 0 0.1u {vdd})

vsp srcp 0 sin(0 {emf/2} {f0})
vsn srcn 0 sin(0 {-emf/2} {f0})
vmark mark 0 pwl(0 0 0.1u 0 {0.1u+1p} 1)
vcarrier carrier 0 dc {f0}

.save v(outp) v(outn) v(mark) v(carrier) v(vctrl) v(vdd)
.save v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5)
.control
tran 33p 2.3u 0 33p uic
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata agc.txt vout mark v(carrier) v(xdut.xbuffer.fcol) v(xdut.vgap) v(xdut.vgan) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.tail4) v(xdut.tail5) v(outp) v(outn)
.endc
.end
