Echtap levelling from power-up, -12 dBm at 1.9 GHz, setpoint -10 dBm
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and ten steps a carrier period. At tt the level bench settles
* to -10.134 dBm with ten steps, -10.138 dBm with sixteen and -10.173 dBm with eight, and with
* 1e-4 and 22 steps it agreed with sixteen within 0.01 dB; ten take 0.65 of sixteen's time.
* KLU solves the chain's matrix in 0.7 of the time of SPICE's own sparse solver. It is kept to
* this run, which starts from zero without an operating point: KLU's operating points failed at
* fast_hot in the level bench (sample 4) and in 22 of the gain bench's 1581.
.option reltol=1e-3 klu
* agc_en rises at the end of the supply ramp. At slow_cold the level still closes in by 0.06 dB per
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
.control
tran 52p 2.3u 0 52p uic
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata agc.txt vout mark v(carrier)
.endc
* every npn13G2's collector and emitter into npn.raw, after the run above
.include build/netlist/npn_record.inc
.end
