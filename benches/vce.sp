Echtap collector-emitter voltages: a -4 dBm burst at the +10 dB point, and two power-ups with the loop closed
.include spice/echtap.spice
.include benches/fixture.inc
* every npn13G2's collector and emitter, and the nets that the search and the post read
.include build/netlist/npn_nets.inc
.save v(srcp) v(srcn) v(vctrl) v(vdd)
.param vset_v=0.1 agc_from_v=0 agc_v=0 agc_on_s=0 fast_v={vdd} slow_from_s=1
.param f0=0.9e9
.param emf={2*sqrt(2*100*1e-3*10**(-4/10))}
.csparam supply_v={vdd}

* The supply is a PWL so that the power-ups can ramp it; it holds vdd for the burst.
vsupply vdd 0 pwl(0 {vdd} 1 {vdd})
vvctrl vctrl_drive 0 dc 0.2
rvctrl vctrl_drive vctrl 100
vsp srcp 0 dc 0 ac 0.5 sin(0 {emf/2} {f0})
vsn srcn 0 dc 0 ac 0.5 180 sin(0 {-emf/2} {f0})

.control
* +10 dB point at the carrier
* The first point of the 10 mV grid from 0.2 to 1.2 V whose gain is under 10 dB, found by
* bisection in eight AC runs instead of a walk up the grid, because each run starts with a fresh
* operating point. The law falls monotonically over 10 mV, so both give the same point. The
* search's own vectors live in the const plot, since each AC run makes its plot the current one.
setplot const
let low = -1
let high = 100
let probe = high
while high - low > 1
  let vc = 0.2 + 0.01 * probe
  alter vvctrl dc = vc
  ac lin 1 0.9e9 0.9e9
  let gain_db = db(2 * (v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  if gain_db < 10
    setplot const
    let high = probe
  else
    setplot const
    if probe = 100
      echo "no +10 dB point between 0.2 and 1.2 V"
      quit 1
    end
    let low = probe
  end
  let probe = floor((low + high) / 2)
end
let point = 0.2 + 0.01 * high
alter vvctrl dc = point
echo "vctrl_10db_v = $&point"

* burst from the operating point, open loop
* Every peak comes in the first 5 ns. In the six runs of the clean-clone CI run of 438aa5b
* (schematic), the first 10 ns of the 30 ns burst held the same highest Vce to 0.1 mV, and the
* cycles after them stayed 0.1 to 0.6 mV lower, so the burst lasts 10 ns.
tran 10p 10n 0 10p
set filetype=binary
write vce.raw

* Power-ups from zero, agc_en following the supply through its 1 kohm, and vctrl left to the loop.
* No tone, so the steps can be long: ten times longer than at 0.5 ns moved no Vce peak by 1 mV.
* The tone matters little here. At slow_cold and 1.71 V the agc bench's power-up with its tone
* read XQCB at 1.678 V and the squaring cells at 1.495 V, against 1.679 and 1.512 V without it.
* It added about 50 mV on the followers (1.26 V), and that case stays the agc bench's own figure.
* Each run lasts until vctrl has come to rest at the bottom of its range, with 0.5 us to show it.
alter rvctrl = 1e12
alter @vsp[sin] = [ 0 0 0.9e9 ]
alter @vsn[sin] = [ 0 0 0.9e9 ]

* 100 pF coupling, 0.1 us ramp
alter @vsupply[pwl] = [ 0 0 0.1u $&supply_v ]
alter @vagc[pwl] = [ 0 0 0.1u $&supply_v ]
tran 5n 3u 0 10n uic
write power_up.raw

* 1 nF coupling, 1 us ramp
alter cinp = 1n
alter cinn = 1n
alter @vsupply[pwl] = [ 0 0 1u $&supply_v ]
alter @vagc[pwl] = [ 0 0 1u $&supply_v ]
* vctrl was at rest by 3.6 us in every case of that run, so 4 us leave the 0.5 us window whole.
tran 10n 4u 0 20n uic
write slow_ramp.raw
.endc
.end
