Echtap level over mismatch, whole chain, -12 dBm at 900 MHz, setpoint -10 dBm
.include spice/echtap.spice
.include benches/fixture.inc
* SPICE's usual relative tolerance and ten steps a carrier period. At tt the level bench settles
* to -10.134 dBm with ten steps, -10.138 dBm with sixteen and -10.173 dBm with eight, and with
* 1e-4 and 22 steps it agreed with sixteen within 0.01 dB; ten take 0.65 of sixteen's time.
.option reltol=1e-3
* The run starts in manual mode with vctrl held at 0.79 V through the hand-over bench's 10 kohm
* driver, within about 2.5 dB of where the loop settles at every corner, and agc_en rises at 20 ns.
* Over the 30 samples at the three corners, a run of 1.1 us gives levels within 0.025 dB of those
* of a run of 1.3 us, and the first 1.0 us of the longer runs gave them within 0.055 dB. A preset
* that follows the corners' mean settled vctrl with temperature (0.83 V at slow_cold, 0.74 V at
* fast_hot) did no better over the 20 samples at those corners (0.042 dB at 1.1 us), since the
* samples spread by about 70 mV about each corner's mean.
* The loop then has only a few dB to correct, which shortens the run so that mismatch samples fit in
* CI. The driver stays connected, and the loop's infinite DC gain takes up its few microamps.
.param vset_v=0.1 agc_from_v=0 agc_v={vdd} agc_on_s=20n fast_v={vdd} slow_from_s=1
.param f0=0.9e9 vuser=0.79
.param emf={2*sqrt(2*100*1e-3*10**(-12/10))}

vsupply vdd 0 {vdd}
vdac dac 0 dc {vuser}
rdac dac vctrl 10k

vsp srcp 0 sin(0 {emf/2} {f0})
vsn srcn 0 sin(0 {-emf/2} {f0})
vmark mark 0 pwl(0 0 20n 0 {20n+1p} 1)
vcarrier carrier 0 dc {f0}

.save v(outp) v(outn) v(mark) v(carrier) v(vctrl)
.control
tran 111p 1.1u 0 111p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata level.txt vout mark v(carrier) v(vctrl)
.endc
.end
