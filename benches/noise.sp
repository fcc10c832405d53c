Echtap noise figure at maximum gain
.include spice/echtap.spice
.include benches/fixture.inc
.param vset_v=0.1 agc_from_v=0 agc_v=0 agc_on_s=0 fast_v={vdd} slow_from_s=1

vsupply vdd 0 {vdd}
vvctrl vctrl_drive 0 dc 0.2
rvctrl vctrl_drive vctrl 100

* one floating source across the port, so .noise refers to it; 1 Gohm gives it a DC reference
vsrc srcp srcn dc 0 ac 1
rref srcn 0 1g

.control
noise v(outp, outn) vsrc lin 1 1.9e9 1.9e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
