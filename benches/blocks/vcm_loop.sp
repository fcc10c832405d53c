Echtap vcm stage: loop gain with the ladder and the driver's coupling capacitors

* The vcm loop closes inside gm_array (M1 senses vcm against vref, MPS and MF drive it), so it has
* no port to break. Both the error amplifier and the follower MF hold vcm at vref at unity gain, so
* the closed-loop response H from vref to vcm gives the loop gain as T = H/(1 - H). We drive vref
* with a small-signal current and keep the worse phase margin of 100 pF and 1 nF coupling.
.param rtrack = {260 / rsh_rppd}
.param itail = 2.5m
.param ioff = 1u
.param ccouple = 100p

Vdd vdd 0 {vdd}
Bvcm vdd ib_vcm I = 10u * (temper + 273.15) / 300.15 * {rtrack}
Ibuf vdd ib_buf 150u

* tail on tap 1, the others at their floor
Btail1 tail1 0 I = {ioff} + {itail} * (temper + 273.15) / 300.15 * {rtrack}
Btail2 tail2 0 I = {ioff}
Btail3 tail3 0 I = {ioff}
Btail4 tail4 0 I = {ioff}
Btail5 tail5 0 I = {ioff}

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

* small-signal drive of the loop reference
iinject 0 xgm.vref dc 0 ac 1u

.control
save vcm xgm.vref

let margin = 180
let crossing = 0
foreach cc 100p 1n
  alterparam ccouple = $cc
  reset
  op
  ac dec 40 1k 1g
  let h = v(vcm)/v(xgm.vref)
  let t = h/(1 - h)
  let gain = mag(t)
  let low = gain[0]
  let high = gain[length(gain) - 1]
  let phase = 180/pi*cph(t)
  if low > 1
    meas ac unity when gain=1 fall=last
    meas ac phase_unity find phase at=unity
    let pm = 180 + phase_unity
    while pm > 180
      let pm = pm - 360
    end
    echo "coupling $cc: dc loop gain $&low, crossover $&unity Hz, margin $&pm deg"
    if pm < margin
      let margin = pm
      let crossing = unity
    end
  else
    echo "coupling $cc: dc loop gain $&low, no crossover"
    let margin = -180
  end
  if high > 1
    echo "coupling $cc: loop gain still above one at 1 GHz"
    let margin = -180
  end
  destroy
end

let phase_margin_deg = margin
let crossover_mhz = crossing/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc

.end
