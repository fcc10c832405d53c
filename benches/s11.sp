Echtap input match at both gain ends
.include spice/echtap.spice
.include benches/fixture.inc
.param vset_v=0.1 agc_from_v=0 agc_v=0 agc_on_s=0 fast_v={vdd} slow_from_s=1

vsupply vdd 0 {vdd}
vvctrl vctrl_drive 0 dc 0.2
rvctrl vctrl_drive vctrl 100
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach vc 0.2 1.2
  alter vvctrl dc = $vc
  ac lin 39 0.8e9 2.7e9
  let s11_db = db(2 * (v(xinp) - v(xinn)) / (v(srcp) - v(srcn)) - 1)
  wrdata s11.txt s11_db
  unset wr_vecnames
  destroy
end
.endc
.end
