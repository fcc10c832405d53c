Echtap collector-emitter voltages, operating point and a -4 dBm burst at the +10 dB point
.include spice/echtap.spice
.include benches/fixture.inc
.param vset_v=0.1 agc_from_v=0 agc_v=0 agc_on_s=0 fast_v={vdd} slow_from_s=1
.param f0=0.9e9
.param emf={2*sqrt(2*100*1e-3*10**(-4/10))}

vsupply vdd 0 {vdd}
vvctrl vctrl_drive 0 dc 0.2
rvctrl vctrl_drive vctrl 100
vsp srcp 0 dc 0 ac 0.5 sin(0 {emf/2} {f0})
vsn srcn 0 dc 0 ac 0.5 180 sin(0 {-emf/2} {f0})

.control
* find the +10 dB point at the carrier
let vc = 0.2
let point = 0
while vc < 1.2001
  alter vvctrl dc = vc
  ac lin 1 0.9e9 0.9e9
  let gain_db = db(2 * (v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  if gain_db < 10
    setplot const
    let point = vc
    break
  end
  destroy
  let vc = vc + 0.01
end
if point = 0
  echo "no +10 dB point between 0.2 and 1.2 V"
  quit 1
end
alter vvctrl dc = point
echo "vctrl_10db_v = $&point"
tran 10p 30n 0 10p
set filetype=ascii
write vce.raw
.endc
.end
