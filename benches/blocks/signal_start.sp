Echtap signal path at power-up: largest Vce while vcm charges the driver's coupling capacitors

* Tails and bias follow the supply ramp, with the tails scaled as T/rsh like the expgen core. A
* tail sink loses its current below 0.1 V, as an NMOS mirror output does, so a low emitter shows up
* as a large Vce instead of being pulled below ground.
.param rtrack = {260 / rsh_rppd}
.param ptat = {(temper + 273.15) / 300.15 * rtrack}
.param itail = 2.5m
.param ioff = 1u
.param tramp = 0.1u
.param ccouple = 100p

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Bvcm vdd ib_vcm I = 10u * {ptat} * min(1, max(v(vdd), 0) / {vdd})
Bbuf vdd ib_buf I = 150u * min(1, max(v(vdd), 0) / {vdd})

* tail on tap 1, the others at their floor
Btail1 tail1 0 I = ({ioff} + {itail} * {ptat}) * min(1, max(v(vdd), 0) / {vdd}) * tanh(max(v(tail1), 0) / 0.1)
Btail2 tail2 0 I = {ioff} * min(1, max(v(vdd), 0) / {vdd}) * tanh(max(v(tail2), 0) / 0.1)
Btail3 tail3 0 I = {ioff} * min(1, max(v(vdd), 0) / {vdd}) * tanh(max(v(tail3), 0) / 0.1)
Btail4 tail4 0 I = {ioff} * min(1, max(v(vdd), 0) / {vdd}) * tanh(max(v(tail4), 0) / 0.1)
Btail5 tail5 0 I = {ioff} * min(1, max(v(vdd), 0) / {vdd}) * tanh(max(v(tail5), 0) / 0.1)

* driver at 0 V through 50 ohm per side and its coupling capacitors
Rsp 0 ap 50
Rsn 0 an 50
Ccp ap inp {ccouple}
Ccn an inn {ccouple}

xatt inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n vcm 0 attenuator
xgm t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n tail1 tail2 tail3 tail4 tail5 vgap vgan vcm ib_vcm vdd 0 gm_array
xbuf vgap vgan outp outn ib_buf vdd 0 buffer

* converter load
Rload outp outn 100
Clp outp 0 0.5p
Cln outn 0 0.5p

.control
set noaskquit
save vdd vgap vgan outp outn tail1 tail2 tail3 tail4 tail5 vcm xbuf.fcol
* case 1 with 100 pF and a 0.1 us ramp, case 2 with 1 nF and a 1 us ramp
foreach case 1 2
  if $case = 2
    alterparam tramp = 1u
    alterparam ccouple = 1n
    reset
    tran 4n 10u 0 4n
  else
    tran 0.5n 1u 0 0.5n
  end

  * pairs from the load nodes to each tail, followers from their shared collector to the outputs
  let vce_pairs = max(vgap - tail1, vgan - tail1)
  let vce_pairs = max(vce_pairs, max(vgap - tail2, vgan - tail2))
  let vce_pairs = max(vce_pairs, max(vgap - tail3, vgan - tail3))
  let vce_pairs = max(vce_pairs, max(vgap - tail4, vgan - tail4))
  let vce_pairs = max(vce_pairs, max(vgap - tail5, vgan - tail5))
  let vce_followers = max(v(xbuf.fcol) - outp, v(xbuf.fcol) - outn)
  let pairs_max = vecmax(vce_pairs)
  let followers_max = vecmax(vce_followers)
  let worst = max(pairs_max, followers_max)
  let vcm_end = vcm[length(vcm) - 1]
  let vdd_end = vdd[length(vdd) - 1]
  if vdd_end < 1.7
    echo "supply did not reach its level in case $case"
    quit 1
  end
  echo "vce_max_case{$case}_v = $&worst"
  echo "vce_pairs_case{$case}_v = $&pairs_max"
  echo "vce_followers_case{$case}_v = $&followers_max"
  echo "vcm_end_case{$case}_v = $&vcm_end"
  if $case = 1
    set vce_fast = $&worst
  else
    set vce_slow = $&worst
  end
end

if $vce_fast > $vce_slow
  echo "vce_max_v = $vce_fast"
else
  echo "vce_max_v = $vce_slow"
end
.endc
.end
