Echtap signal path: S-parameters and operating point, one tail at a time

* Bias currents follow the expgen core, delta-VBE over rppd, so they scale as T/rsh
.param rtrack = {260 / rsh_rppd}
.param itail = 2.5m
.param ioff = 1u

Vdd vdd 0 {vdd}
Bvcm vdd ib_vcm I = 10u * (temper + 273.15) / 300.15 * {rtrack}
Ibuf vdd ib_buf 150u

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

* 100 ohm differential port, AC-coupled like the driver
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp ap 50
Rsn sn an 50
Ccp ap inp 100n
Ccn an inn 100n

xatt inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n vcm 0 attenuator
xgm t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n tail1 tail2 tail3 tail4 tail5 vgap vgan vcm ib_vcm vdd 0 gm_array
xbuf vgap vgan outp outn ib_buf vdd 0 buffer

* converter load
Rload outp outn 100
Clp outp 0 0.5p
Cln outn 0 0.5p

.control
set noaskquit
foreach tap 1 2 3 4 5
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel4 dc = 0
  alter vsel5 dc = 0
  alter vsel$tap dc = 1

  op
  let vce = vector(12)
  let vce[0] = v(vgan) - v(tail1)
  let vce[1] = v(vgap) - v(tail1)
  let vce[2] = v(vgan) - v(tail2)
  let vce[3] = v(vgap) - v(tail2)
  let vce[4] = v(vgan) - v(tail3)
  let vce[5] = v(vgap) - v(tail3)
  let vce[6] = v(vgan) - v(tail4)
  let vce[7] = v(vgap) - v(tail4)
  let vce[8] = v(vgan) - v(tail5)
  let vce[9] = v(vgap) - v(tail5)
  let vce[10] = v(xbuf.fcol) - v(outp)
  let vce[11] = v(xbuf.fcol) - v(outn)
  let worst = vecmax(vce)
  if $tap = 1
    set vce_max = $&worst
    set vtail = $&v(tail1)
    set vcm = $&v(vcm)
    set vload = $&v(vgap)
    set vout = $&v(outp)
  else
    if worst > $vce_max
      set vce_max = $&worst
    end
  end

  * supply current from a short transient, so a failed operating point cannot pass
  if $tap = 1
    tran 5p 3n 0 5p
    let last = length(time) - 1
    let idd = -i(vdd)[last] * 1000
    set idd = $&idd
  end

  if $tap = 1 | $tap = 5
    ac lin 39 0.8g 2.7g
    let s11_db = db(2 * (v(ap) - v(an)) - 1)
    let worst = vecmax(s11_db)
    if $tap = 1
      set s11_max = $&worst
    else
      if worst > $s11_max
        set s11_max = $&worst
      end
    end
  end

  ac lin 1 0.8g 0.8g
  let s21 = db(2 * (v(outp) - v(outn)))
  echo "s21_tap{$tap}_0g8_db = $&s21"
  ac lin 1 1.9g 1.9g
  let s21 = db(2 * (v(outp) - v(outn)))
  echo "s21_tap{$tap}_1g9_db = $&s21"
  ac lin 1 2.7g 2.7g
  let s21 = db(2 * (v(outp) - v(outn)))
  echo "s21_tap{$tap}_2g7_db = $&s21"
end

echo "s11_max_db = $s11_max"
echo "vce_max_v = $vce_max"
echo "vtail_v = $vtail"
echo "idd_ma = $idd"
echo "vcm_v = $vcm"
echo "vload_v = $vload"
echo "vout_v = $vout"
.endc
.end
