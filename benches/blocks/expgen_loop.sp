expgen block: loop gain of the chain level loop

* The level loop closes inside the cell (sensors on ve, n1 and n5 against vr, output
* on cm), so it has no port to break. Its sensor pair compares the chain level with
* vr at unity gain, so the closed-loop response H from vr to the chain level gives
* the loop gain as T = H/(1 - H). We drive vr with a small-signal current and read H
* at ve, n1 and n5, and keep the worst phase margin of the three at both range ends
* and in the middle, where different sensors hold the level.

vdd vdd 0 {vdd}

iiref 0 iref dc 20u
riref iref 0 10meg
ciref iref 0 1p

vctrl vctrl 0 dc 0.7

vt1 tail1 0 dc 0.45
vt2 tail2 0 dc 0.45
vt3 tail3 0 dc 0.45
vt4 tail4 0 dc 0.45
vt5 tail5 0 dc 0.45

vbuf ib_buf 0 dc 0.7
vdet ib_det 0 dc 0.7
vint ib_int 0 dc 0.7
vvcm ib_vcm 0 dc 0.7

xdut vctrl iref tail1 tail2 tail3 tail4 tail5 ib_buf ib_det ib_int ib_vcm vdd 0 expgen

* small-signal drive of the loop reference
iinject 0 xdut.vr dc 0 ac 1u

.control
save xdut.ve xdut.n1 xdut.n5 xdut.vr

let margin = 180
let crossing = 0
foreach vc 0.2 0.7 1.2
  alter vctrl dc=$vc
  op
  ac dec 40 1k 1g
  foreach node ve n1 n5
    let h = v(xdut.$node)/v(xdut.vr)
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
      echo "vctrl $vc, $node: dc loop gain $&low, crossover $&unity Hz, margin $&pm deg"
      if pm < margin
        let margin = pm
        let crossing = unity
      end
    else
      echo "vctrl $vc, $node: dc loop gain $&low, no crossover"
    end
    if high > 1
      echo "vctrl $vc, $node: loop gain still above one at 1 GHz"
      let margin = -180
    end
  end
  destroy
end

let phase_margin_deg = margin
let crossover_mhz = crossing/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc

.end
