comparator trip points against the bias block's thresholds
.include ../spice/gwalock_bias.spice
.include ../spice/gwalock_cmp.spice
.option method=gear reltol=1e-4

* supplies, the hi comparator on its own source for its current
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* bias block awake, istep from a pmos mirror
vpd pdin 0 0
rpd pdin pd 1k
vpdb pdbin 0 {vdd}
rpdb pdbin pd_b 1k
iref nref 0 80n
xsr nref nref vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xso istep nref vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xbias pd pd_b istep ib_tia ib_mi ib_mq vstn vstp vcm vthp vthn vdd 0 gwalock_bias
xlt ib_tia ib_tia vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xli ib_mi ib_mi vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xlq ib_mq ib_mq vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xsn1 vdd vstn 0 0 sg13_lv_nmos w=2u l=8u ng=1
xsp1 0 vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* clock, comparators evaluate while it is high
vclk clkin 0 pulse(0 {vdd} 1u 5n 5n 1.245u 2.5u)
rclk clkin clk 1k

* integrator nodes: 3 pF each, driven around 0.6 vdd
* 1 Mohm drive, so the nodes recover from the comparators' kick about as slowly as under the multiplier's cmfb
* the differential rises slowly through the upper threshold, jumps, then falls through the lower one
.param vc={0.6*vdd}
vdp dpin 0 pwl(0 {vc+0.025} 20u {vc+0.025} 170u {vc+0.055} 175u {vc-0.025} 185u {vc-0.025} 335u {vc-0.055})
vdn dnin 0 pwl(0 {vc-0.025} 20u {vc-0.025} 170u {vc-0.055} 175u {vc+0.025} 185u {vc+0.025} 335u {vc+0.055})
rdp dpin intp 1meg
rdn dnin intn 1meg
xcp intp 0 cap_cmim w=44.7e-6 l=44.7e-6
xcn intn 0 cap_cmim w=44.7e-6 l=44.7e-6

* hi and lo comparators of one path
xhi intp intn vthp vthn clk qhi qbhi vddc 0 gwalock_cmp
xlo intn intp vthp vthn clk qlo qblo vdd 0 gwalock_cmp

* the other path's pair, idle at vcm, loads the thresholds
vq qin 0 {vc}
rq qin intq 1meg
cq intq 0 3p
xhq intq intq vthp vthn clk q3 qb3 vdd 0 gwalock_cmp
xlq intq intq vthp vthn clk q4 qb4 vdd 0 gwalock_cmp

* logic inputs
xih1 qhin qhi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xih2 qhin qhi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xil1 qlon qlo 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xil2 qlon qlo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
save v(qhi) v(qlo) v(intp) v(intn) v(vthp) v(vthn) v(vddc) i(vddc)
tran 5n 340u
let vd = (v(intp) - v(intn))*1e3
let half = 0.5*v(vddc)[0]

* q is read one clock after its decision: trip is the mean of the first deciding edge and the one before
* the decision must be latched before clk falls, 1.25 us after the deciding edge
let tq = 0
meas tran tq when v(qhi)=$&half rise=1 from=25u to=172u
if tq > 0
  let tk = 1e-6 + 2.5e-6*floor((tq - 1e-6)/2.5e-6)
  let tp = tk - 2.5e-6
  meas tran da find vd at=$&tk
  meas tran db find vd at=$&tp
  let trip_hi_mv = 0.5*(da + db)
  let latch_hi_ns = (tq - tk)*1e9
  echo "trip_hi_mv = $&trip_hi_mv"
  echo "latch_hi_ns = $&latch_hi_ns"
else
  echo "the upper comparator never decided"
end
let tq = 0
meas tran tq when v(qlo)=$&half rise=1 from=188u to=338u
if tq > 0
  let tk = 1e-6 + 2.5e-6*floor((tq - 1e-6)/2.5e-6)
  let tp = tk - 2.5e-6
  meas tran da find vd at=$&tk
  meas tran db find vd at=$&tp
  let trip_lo_mv = 0.5*(da + db)
  let latch_lo_ns = (tq - tk)*1e9
  echo "trip_lo_mv = $&trip_lo_mv"
  echo "latch_lo_ns = $&latch_lo_ns"
else
  echo "the lower comparator never decided"
end

* threshold as the bias block delivers it
meas tran vth_p avg v(vthp) from=20u to=335u
meas tran vth_n avg v(vthn) from=20u to=335u
let threshold_mv = (vth_p - vth_n)*1e3
echo "threshold_mv = $&threshold_mv"

meas tran iddc avg i(vddc) from=20u to=335u
let iavg_ua = -iddc*1e6
echo "iavg_ua = $&iavg_ua"
.endc
.end
