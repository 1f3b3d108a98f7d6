model cmp: trip points of one path's comparator pair against the bias block's thresholds
.include ../../spice/gwalock_bias.spice
.include ../../spice/gwalock_cmp.spice

* the differential ramps 0.25 mV/us through each threshold, about 0.6 mV a clock
.param vc={0.6*vdd} vth={0.064*vdd} va={(vth-10m)/2} vb={(vth+4m)/2}

* supplies, bias block awake, istep from vdd as in the channel
vdd vdd 0 {vdd}
vss vss 0 0
vpd pdin 0 0
rpd pdin pd 1k
vpdb pdbin 0 {vdd}
rpdb pdbin pd_b 1k
bst vdd istep i = 80n * tanh((v(vdd) - v(istep)) / 50m)
xbias pd pd_b istep ib_tia ib_mi ib_mq vstn vstp vcm vthp vthn vdd vss gwalock_bias
xlt ib_tia ib_tia vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xli ib_mi ib_mi vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xlq ib_mq ib_mq vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* clock, comparators evaluate while it is high
vclk clkin 0 pulse(0 {vdd} 1u 5n 5n 1.245u 2.5u)
rclk clkin clk 1k

* integrator nodes, 3 pF each through 1 Mohm, so the comparators' kick recovers as slowly as under the cmfb
* the differential rises through the upper threshold, jumps, then falls through the lower one
vdp dpin 0 pwl(0 {vc+va} 10u {vc+va} 66u {vc+vb} 70u {vc-va} 80u {vc-va} 136u {vc-vb})
vdn dnin 0 pwl(0 {vc-va} 10u {vc-va} 66u {vc-vb} 70u {vc+va} 80u {vc+va} 136u {vc+vb})
rdp dpin intp 1meg
rdn dnin intn 1meg
xcp intp 0 cap_cmim w=44.7e-6 l=44.7e-6
xcn intn 0 cap_cmim w=44.7e-6 l=44.7e-6

* hi and lo comparators of one path, the other path's pair idle at vcm on the same thresholds
xhi intp intn vthp vthn clk qhi qbhi vdd 0 gwalock_cmp
xlo intn intp vthp vthn clk qlo qblo vdd 0 gwalock_cmp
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

.option method=gear reltol=1e-4
.control
save v(qhi) v(qlo) v(intp) v(intn) v(vdd)
tran 5n 140u
let vd = v(intp) - v(intn)
let half = 0.5 * v(vdd)[0]

* q is read one clock after its decision: the trip is the mean of the first deciding edge and the one before
let tq = 0
meas tran tq when v(qhi)=$&half rise=1 from=12u to=68u
if tq > 0
  let tk = 1e-6 + 2.5e-6 * floor((tq - 1e-6) / 2.5e-6)
  let tp = tk - 2.5e-6
  meas tran da find vd at=$&tk
  meas tran db find vd at=$&tp
  let trip = 0.5 * (da + db)
  echo "trip_hi_v = $&trip"
else
  echo "the upper comparator never decided"
end
let tq = 0
meas tran tq when v(qlo)=$&half rise=1 from=82u to=138u
if tq > 0
  let tk = 1e-6 + 2.5e-6 * floor((tq - 1e-6) / 2.5e-6)
  let tp = tk - 2.5e-6
  meas tran da find vd at=$&tk
  meas tran db find vd at=$&tp
  let trip = 0.5 * (da + db)
  echo "trip_lo_v = $&trip"
else
  echo "the lower comparator never decided"
end
.endc
.end
