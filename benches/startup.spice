bias start-up after a supply ramp from 0 V with pd low
.option method=gear reltol=1e-4
.param tramp=10u tdown=40u tup=90u

.include ../spice/gwalock_bias.spice

* supply ramp, then one ordinary power-down for the reference level
* pd is held 50 us, long enough to discharge the threshold holds completely
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpd pdin 0 pwl(0 0 {tdown} 0 {tdown+5n} {vdd} {tup} {vdd} {tup+5n} 0)
rpd pdin pd 1k
vpdb pdbin 0 pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+5n} 0 {tup} 0 {tup+5n} {vdd})
rpdb pdbin pd_b 1k

* istep from a pmos mirror on the same supply
iref nref 0 80n
xsr nref nref vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xso istep nref vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* bias on its own ammeter
vbias vdd vddb 0
xbias pd pd_b istep ib_tia ib_mi ib_mq vstn vstp vcm vthp vthn vddb 0 gwalock_bias

* loads: pmos diodes on the sinks, step sources, gates
vat ib_tia_a ib_tia 0
vai ib_mi_a ib_mi 0
vaq ib_mq_a ib_mq 0
xlt ib_tia_a ib_tia_a vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xli ib_mi_a ib_mi_a vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xlq ib_mq_a ib_mq_a vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xsn1 vdd vstn 0 0 sg13_lv_nmos w=2u l=8u ng=1
xsn2 vdd vstn 0 0 sg13_lv_nmos w=2u l=8u ng=1
xsp1 0 vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xsp2 0 vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1
cvcm vcm 0 30f
cvthp vthp 0 200f
cvthn vthn 0 200f

.control
let tstart = 9e-6
let tdown = 40e-6
let tup = 90e-6
save i(vat) i(vai) i(vaq) i(vbias) v(vdd) v(vcm) v(vthp) v(vthn) v(vstn) v(vstp)
tran 10n 130u
let ib = i(vat)*1e6
let vth = (v(vthp) - v(vthn))*1e3

* settled values, 30 to 40 us after the release
meas tran ib_tia_ua avg ib from=120u to=130u
meas tran imi avg i(vai) from=120u to=130u
meas tran imq avg i(vaq) from=120u to=130u
let ib_mi_ua = imi*1e6
let ib_mq_ua = imq*1e6
meas tran vdd_v avg v(vdd) from=120u to=130u
meas tran vcm_v avg v(vcm) from=120u to=130u
meas tran vthp_v avg v(vthp) from=120u to=130u
meas tran vthn_v avg v(vthn) from=120u to=130u
meas tran vth_mv avg vth from=120u to=130u
meas tran vstn_v avg v(vstn) from=120u to=130u
meas tran vstp_v avg v(vstp) from=120u to=130u
meas tran ibias avg i(vbias) from=120u to=130u
let idd_bias_ua = ibias*1e6
let vcm_ratio = vcm_v/vdd_v
echo "ib_mi_ua = $&ib_mi_ua"
echo "ib_mq_ua = $&ib_mq_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vcm_ratio = $&vcm_ratio"

* a bias that did not start after the release gives no figures at all
if ib_tia_ua < 0.5
  echo "no start after the pd release, ib_tia stays at $&ib_tia_ua uA"
else

* start-up: the last rise through 90 % of the settled current before pd is raised
  let level = 0.9*ib_tia_ua
  meas tran ib_down_ua find ib at=$&tdown
  let tlast = 0
  meas tran tlast when ib=$&level cross=last from=0 to=$&tdown
  if ib_down_ua < level
    echo "ib_tia is below 90 % of its settled value when pd rises, no start-up figure"
  else
    if tlast > 0
      let bias_us = (tlast - tstart)*1e6
      if bias_us < 0
        let bias_us = 0
      end
      echo "bias_us = $&bias_us"
    else
      echo "no rise through 90 % found, no start-up figure"
    end
  end

* settling: the last excursion beyond 1 % of each settled value after the release
  let tmid = tup + 2.5e-9
  let err_ib = abs(ib/ib_tia_ua - 1)
  let err_vcm = abs(v(vcm)/vcm_v - 1)
  let err_vth = abs(vth/vth_mv - 1)
  let err_vthp = abs(v(vthp)/vthp_v - 1)
  let err_vthn = abs(v(vthn)/vthn_v - 1)
  let err_vstn = abs(v(vstn)/vstn_v - 1)
  let err_vstp = abs(v(vstp)/vstp_v - 1)
  let settle_us = 0
  let missed = 0
  foreach sig ib vcm vth vthp vthn vstn vstp
    let tset = 0
    meas tran tset when err_$sig=0.01 cross=last from=$&tup to=130u
    if tset > tup
      let settle_$sig = (tset - tmid)*1e6
      if settle_$sig > settle_us
        let settle_us = settle_$sig
      end
    else
      let missed = missed + 1
    end
  end
  if missed > 0
    echo "a settling time could not be measured, no settle_us"
  else
    echo "settle_us = $&settle_us"
    echo "settle_ib_us = $&settle_ib"
    echo "settle_vcm_us = $&settle_vcm"
    echo "settle_vth_us = $&settle_vth"
    echo "settle_vstn_us = $&settle_vstn"
    echo "settle_vstp_us = $&settle_vstp"
  end
end
.endc
.end
