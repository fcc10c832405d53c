* Echtap in its bench: reference, setpoint, converter load and pin drivers

xdut inp inn outp outn vctrl vset iref fast agc_en vdd 0 echtap

* reference current and setpoint through real source impedances
iiref vdd iref dc 20u
vvset vset_drive 0 dc {vset_v}
rvset vset_drive vset 1k

* converter: 100 ohm differential, 0.5 pF per side
rload outp outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* mode pins, 1.8 V CMOS through 1 kohm with 1 ns edges: agc_en steps from agc_from_v to agc_v at
* agc_on_s, fast falls at slow_from_s
vagc agc_drive 0 pwl(0 {agc_from_v} {agc_on_s} {agc_from_v} {agc_on_s + 1n} {agc_v})
ragc agc_drive agc_en 1k
vfast fast_drive 0 pwl(0 {fast_v} {slow_from_s} {fast_v} {slow_from_s + 1n} 0)
rfast fast_drive fast 1k

* 100 ohm differential input port, AC-coupled as the driver does
rsp srcp xinp 50
rsn srcn xinn 50
cinp xinp inp 100p
cinn xinn inn 100p
