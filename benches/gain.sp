Echtap gain against vctrl, open loop
* The chain without its integrator: vctrl is the bench's own source, and with agc_en low the
* integrator's output stage is off, so it cannot move the gain. Leaving it out halves the time of
* each operating point. The detector stays as the buffer's load.
* Direct Newton never converges on this chain from SPICE's junction start, so each operating point
* goes straight to gmin stepping (noopiter). In steps of 2 (gminfactor) every operating point of the
* 30 samples at the three corners converges. Steps of 3 stalled at fast_hot sample 5, and the
* default steps of 10 at fast_hot samples 13 and 23, each falling through to a transient operating
* point that never finished.
* Each operating point costs about 0.7 s, so only the points the figures use are taken: 20 mV
* steps from 0.36 to 1.14 V, where the central 18 dB of the law lay in every run of the 30 samples
* at the three corners (0.40 to 1.10 V), and the ends at 0.2, 0.22 and 1.2 V, where the highest and
* lowest gain lay. The law's post refuses a sweep whose central span reaches a gap, and the
* skipped points could only have raised the maximum or lowered the minimum.
.option noopiter gminfactor=2
.param vset_v=0.1

vsupply vdd 0 {vdd}
iiref vdd iref dc 20u
vvset vset_drive 0 dc {vset_v}
rvset vset_drive vset 1k
vvctrl vctrl_drive 0 dc 0.2
rvctrl vctrl_drive vctrl 100

* 100 ohm differential input port, AC-coupled as the driver does
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp xinp 50
rsn srcn xinn 50
cinp xinp inp 100p
cinn xinn inn 100p

xattenuator inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n vcm 0 attenuator
xgm t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n tail1 tail2 tail3 tail4 tail5 vgap vgan vcm ib_vcm vdd 0 gm_array
xbuffer vgap vgan outp outn ib_buf vdd 0 buffer
xexpgen vctrl iref tail1 tail2 tail3 tail4 tail5 ib_buf ib_det ib_int ib_vcm vdd 0 expgen
xdetector outp outn vset detp detn ib_det vdd 0 detector

* converter: 100 ohm differential, 0.5 pF per side
rload outp outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* the integrator's bias input, about 0.6 V at its 10 uA
rib ib_int 0 60k

.control
set wr_singlescale
set wr_vecnames
set appendwrite
let vc = 0.2
while vc < 1.2001
  alter vvctrl dc = vc
  ac lin 20 0.8e9 2.7e9
  echo "operating point at vctrl = $&vc V, Newton iterations so far:"
  rusage totiter
  let s21_db = db(2 * (v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  let vctrl_v = s21_db * 0 + const.vc
  wrdata gain.txt s21_db vctrl_v
  unset wr_vecnames
  destroy
  let vc = vc + 0.02

  * skip the points between the maximum-gain end and the central 18 dB, and between that span and
  * the minimum-gain end
  if vc > 0.2201 and vc < 0.3599
    let vc = 0.36
  end
  if vc > 1.1401 and vc < 1.1999
    let vc = 1.2
  end
end
.endc
.end
