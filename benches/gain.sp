Echtap gain against vctrl, open loop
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
let vc = 0.2
while vc < 1.2001
  alter vvctrl dc = vc
  ac lin 20 0.8e9 2.7e9
  let s21_db = db(2 * (v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  let vctrl_v = s21_db * 0 + const.vc
  wrdata gain.txt s21_db vctrl_v
  unset wr_vecnames
  destroy
  let vc = vc + 0.02
end
.endc
.end
