Echtap tracking in slow mode after fast acquisition, -12 dBm at 900 MHz, setpoint -10 dBm, then a supply step
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and ten steps a carrier period. At tt the level bench settles
* to -10.134 dBm with ten steps, -10.138 dBm with sixteen and -10.173 dBm with eight, and with
* 1e-4 and 22 steps it agreed with sixteen within 0.01 dB; ten take 0.65 of sixteen's time.
.option reltol=1e-3
.param vset_v=0.1 agc_from_v=0 agc_v={vdd} agc_on_s=20n fast_v={vdd} slow_from_s=0.6u
* The run starts in manual mode with vctrl held where the loop settles on the -12 dBm tone, and
* the loop takes over at 20 ns.
.include benches/preset.inc
.include benches/preset_12dbm.inc
* Fast falls at 0.6 us, once the fast loop has levelled at every corner, and the slow loop then
* holds the level. At 2.6 us the supply steps by 100 mV in 10 ns towards the middle of its range,
* and back at 2.85 us.
.param f0=0.9e9
.param emf={2*sqrt(2*100*1e-3*10**(-12/10))}

.param dvdd={vdd < 1.75 ? 0.1 : -0.1}
vsupply vdd 0 pwl(0 {vdd} 2.6u {vdd} 2.61u {vdd + dvdd} 2.85u {vdd + dvdd} 2.86u {vdd})

vsp srcp 0 sin(0 {emf/2} {f0})
vsn srcn 0 sin(0 {-emf/2} {f0})
vmark mark 0 pwl(0 0 0.6u 0 {0.6u+1p} 1)
vsupplymark supply 0 pwl(0 0 2.6u 0 {2.6u+1p} 1)
vcarrier carrier 0 dc {f0}

.save v(outp) v(outn) v(mark) v(supply) v(hold) v(carrier) v(vctrl) v(vdd)
.control
tran 111p 3.1u 0 111p
let vout = v(outp) - v(outn)
let enable = 1 - v(hold)
set wr_singlescale
set wr_vecnames
wrdata agc_slow.txt vout mark supply enable v(carrier) v(vctrl) v(vdd)
.endc
.end
