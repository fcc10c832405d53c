Echtap level over mismatch, whole chain, -12 dBm at 900 MHz, setpoint -10 dBm
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and sixteen steps a carrier period: together they halve the
* run time, and the settled level agrees within 0.01 dB with 1e-4 and 22 steps (level bench at tt)
.option reltol=1e-3
* The carrier is on from the start and the loop acquires from its floor, which shortens the
* run to about half of the power-up run so that mismatch samples fit in CI. At 900 MHz the level
* detected at the output is within 0.03 dB of that at 1.9 GHz.
.param vset_v=0.1 agc_from_v={vdd} agc_v={vdd} agc_on_s=0 fast_v={vdd} slow_from_s=1
.param f0=0.9e9
.param emf={2*sqrt(2*100*1e-3*10**(-12/10))}

vsupply vdd 0 {vdd}

vsp srcp 0 sin(0 {emf/2} {f0})
vsn srcn 0 sin(0 {-emf/2} {f0})
vmark mark 0 pwl(0 0 10n 0 {10n+1p} 1)
vcarrier carrier 0 dc {f0}

.save v(outp) v(outn) v(mark) v(carrier) v(vctrl)
.control
tran 70p 1.4u 0 70p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata level.txt vout mark v(carrier)
.endc
.end
