* vctrl preset for the loop benches. Echtap starts in manual mode (agc_en low, its integrator's
* output stage off) with vctrl held at v(vpre) through 100 ohm. The hold lets go over 1 ns as
* agc_en rises at agc_on_s, so the loop starts near where it settles instead of acquiring from
* its rail, and the run need not wait for it. The hold belongs to the bench, not to Echtap; the
* deck sets v(vpre).
vhold hold 0 pwl(0 1 {agc_on_s} 1 {agc_on_s + 1n} 0)
bhold vpre vctrl i = v(hold) * (v(vpre) - v(vctrl)) / 100
