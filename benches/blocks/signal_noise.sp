Echtap signal path: noise figure at maximum gain

* Bias currents follow the expgen core, delta-VBE over rppd, so they scale as T/rsh
.param rtrack = {260 / rsh_rppd}
.param itail = 2.5m
.param ioff = 1u

Vdd vdd 0 {vdd}
Bvcm vdd ib_vcm I = 10u * (temper + 273.15) / 300.15 * {rtrack}
Bbuf vdd ib_buf I = 20u * (temper + 273.15) / 300.15 * {rtrack}

* tail k carries itail when sel_k is 1
Vsel1 sel1 0 dc 1
Vsel2 sel2 0 dc 0
Vsel3 sel3 0 dc 0
Vsel4 sel4 0 dc 0
Vsel5 sel5 0 dc 0
Btail1 tail1 0 I = {ioff} + {itail} * (temper + 273.15) / 300.15 * {rtrack} * v(sel1)
Btail2 tail2 0 I = {ioff} + {itail} * (temper + 273.15) / 300.15 * {rtrack} * v(sel2)
Btail3 tail3 0 I = {ioff} + {itail} * (temper + 273.15) / 300.15 * {rtrack} * v(sel3)
Btail4 tail4 0 I = {ioff} + {itail} * (temper + 273.15) / 300.15 * {rtrack} * v(sel4)
Btail5 tail5 0 I = {ioff} + {itail} * (temper + 273.15) / 300.15 * {rtrack} * v(sel5)

* 100 ohm differential source; its resistors are noiseless so the figure is referred to 290 K
Vsrc sp sn dc 0 ac 1
Rsp sp ap 50 noisy=0
Rsn sn an 50 noisy=0
Rcm sn 0 1g noisy=0
Ccp ap inp 100n
Ccn an inn 100n

xatt inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n vcm 0 attenuator
xgm t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n tail1 tail2 tail3 tail4 tail5 vgap vgan vcm ib_vcm vdd 0 gm_array
xbuf vgap vgan outp outn ib_buf vdd 0 buffer

* converter load, noiseless so the figure is the signal path's own
Rload outp outn 100 noisy=0
Clp outp 0 0.5p
Cln outn 0 0.5p

.control
set noaskquit
noise v(outp, outn) vsrc lin 1 1.9g 1.9g 1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
echo "nf_db = $&nf"

* the first 2R shunt must show up, or the kit's rppd is silent here
let shunt = (onoise_n.xatt.xrsh1p.nr1 / onoise_spectrum)^2
echo "shunt_noise_share = $&shunt"
.endc
.end
