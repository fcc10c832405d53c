Echtap drawn attenuator: input match and tap steps with the pairs' bases on its taps
* 100 ohm differential source, AC-coupled as the driver does
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp xinp 50
rsn srcn xinn 50
cinp xinp inp 100p
cinn xinn inn 100p

xdut inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n vcm 0 attenuator

* vcm from a low-impedance stage 0.46 V below vdd
vsupply vdd 0 {vdd}
vcm_ref vcm_drive vdd dc -0.46
rvcm vcm_drive vcm 10

* next stage: the five pairs with their collectors on vdd, Nx as in the gm_array
xq1p vdd t1p tail1 0 npn13G2 Nx=8
xq1n vdd t1n tail1 0 npn13G2 Nx=8
xq2p vdd t2p tail2 0 npn13G2 Nx=8
xq2n vdd t2n tail2 0 npn13G2 Nx=8
xq3p vdd t3p tail3 0 npn13G2 Nx=8
xq3n vdd t3n tail3 0 npn13G2 Nx=8
xq4p vdd t4p tail4 0 npn13G2 Nx=8
xq4n vdd t4n tail4 0 npn13G2 Nx=8
xq5p vdd t5p tail5 0 npn13G2 Nx=3
xq5n vdd t5n tail5 0 npn13G2 Nx=3

* tails: 2.5 mA on the tap in use, and the 14 nA keep-alive a side on the others
itail1 tail1 0 dc 2.5m
itail2 tail2 0 dc 28n
itail3 tail3 0 dc 28n
itail4 tail4 0 dc 28n
itail5 tail5 0 dc 28n

.control
set num_threads=1

* tail on tap 1: match and the four steps at 2.7 GHz
ac lin 39 0.8e9 2.7e9
let s11_db = db(2 * (v(xinp) - v(xinn)) / (v(srcp) - v(srcn)) - 1)
let peak = vecmax(s11_db)
let top = length(frequency) - 1
let d1 = v(t1p)[top] - v(t1n)[top]
let d2 = v(t2p)[top] - v(t2n)[top]
let d3 = v(t3p)[top] - v(t3n)[top]
let d4 = v(t4p)[top] - v(t4n)[top]
let d5 = v(t5p)[top] - v(t5n)[top]
let step12 = db(d1 / d2)
let step23 = db(d2 / d3)
let step34 = db(d3 / d4)
let step45 = db(d4 / d5)
echo "tap1_db = $&peak"
echo "step12_db = $&step12"
echo "step23_db = $&step23"
echo "step34_db = $&step34"
echo "step45_db = $&step45"

* tail on tap 5
alter itail1 dc = 28n
alter itail5 dc = 2.5m
ac lin 39 0.8e9 2.7e9
let s11_db = db(2 * (v(xinp) - v(xinn)) / (v(srcp) - v(srcn)) - 1)
let peak = vecmax(s11_db)
echo "tap5_db = $&peak"
let worst = peak
if ac1.peak > peak
  let worst = ac1.peak
end
echo "max_db = $&worst"
.endc
.end
