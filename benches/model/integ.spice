model integ: capacitance from a bench current, the steps and the hold, zero input
.include ../../spice/gwalock_core.spice
.include ../../spice/gwalock_bias.spice

.param tr=5n

* supplies, bias block awake, istep from vdd as in the channel
vdd vdd 0 {vdd}
vss vss 0 0
vpd pdin 0 0
rpd pdin pd 1k
vpdb pdbin 0 {vdd}
rpdb pdbin pd_b 1k
bst vdd istep i = 80n * tanh((v(vdd) - v(istep)) / 50m)
xbias pd pd_b istep ib_tia ib_mi ib_mq vstn vstp vcm vthp vthn vdd vss gwalock_bias
cth1 vthp vss 40f
cth2 vthn vss 40f

* references, vtia at vref
vr vr 0 0.6
rr vr vref 10k
rt vr vtia 1k

* static lo and chop
vlo lo 0 0
vlob lob 0 {vdd}
vch ch 0 0
vchb chb 0 {vdd}

* reset until 5 us; an up step from 6 us and a down step from 10 us, one clock each;
* a bench current into intp and out of intn from 14.5 to 18.5 us, reversed from 20.5 to 24.5 us;
* an up step from 28 us, then the hold with no input to 113 us
vup up 0 pwl(0 0 6u 0 {6u+tr} {vdd} 8.5u {vdd} {8.5u+tr} 0 28u 0 {28u+tr} {vdd} 30.5u {vdd} {30.5u+tr} 0)
vupb upb 0 pwl(0 {vdd} 6u {vdd} {6u+tr} 0 8.5u 0 {8.5u+tr} {vdd} 28u {vdd} {28u+tr} 0 30.5u 0 {30.5u+tr} {vdd})
vdn dn 0 pwl(0 0 10u 0 {10u+tr} {vdd} 12.5u {vdd} {12.5u+tr} 0)
vdnb dnb 0 pwl(0 {vdd} 10u {vdd} {10u+tr} 0 12.5u 0 {12.5u+tr} {vdd})
vrs rs 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 13u 0 {13u+tr} {vdd} 14u {vdd} {14u+tr} 0
+ 19.5u 0 {19.5u+tr} {vdd} 20u {vdd} {20u+tr} 0 26u 0 {26u+tr} {vdd} 27u {vdd} {27u+tr} 0)
vrsb rsb 0 pwl(0 0 5u 0 {5u+tr} {vdd} 13u {vdd} {13u+tr} 0 14u 0 {14u+tr} {vdd}
+ 19.5u {vdd} {19.5u+tr} 0 20u 0 {20u+tr} {vdd} 26u {vdd} {26u+tr} 0 27u 0 {27u+tr} {vdd})
iin intn_i intp_i pwl(0 0 14.5u 0 {14.5u+tr} 40n 18.5u 40n {18.5u+tr} 0
+ 20.5u 0 {20.5u+tr} -40n 24.5u -40n {24.5u+tr} 0)
rd1 up upd 1k
rd2 upb upbd 1k
rd3 dn dnd 1k
rd4 dnb dnbd 1k
rd5 rs rsd 1k
rd6 rsb rsbd 1k
rd7 lo lod 1k
rd8 lob lobd 1k
rd9 ch chd 1k
rd10 chb chbd 1k

xcore vref vtia ib_mi ib_mq vcm pg_i pg_i pg_q pg_q vstn vstp lod lobd lod lobd chd chbd
+ upd upbd dnd dnbd upd upbd dnd dnbd rsd rsbd intp_i intn_i intp_q intn_q vdd vss gwalock_core

* comparator input loads, two comparators a node
cl1 intp_i 0 20f
cl2 intn_i 0 20f
cl3 intp_q 0 20f
cl4 intn_q 0 20f

.option method=gear reltol=1e-4
.control
save v(intp_i) v(intn_i)
tran 10n 113u
let di = v(intp_i) - v(intn_i)

* steps, less the drift between them
meas tran i0 find di at=5.9u
meas tran i1 find di at=8.7u
meas tran i2 find di at=9.9u
meas tran i3 find di at=12.7u
let drift = (i2 - i1) / 1.2u
let up_v = i0 - i1 + drift * 2.8u
let down_v = i3 - i2 - drift * 2.8u
echo "step_up_v = $&up_v"
echo "step_down_v = $&down_v"

* slopes with the bench current of each sign; the multiplier's offset current cancels in the difference
meas tran ia0 find di at=15u
meas tran ia1 find di at=18u
meas tran ib0 find di at=21u
meas tran ib1 find di at=24u
let slope_a = (ia1 - ia0) / 3u
let slope_b = (ib1 - ib0) / 3u
let cside = 4 * 40n / (slope_a - slope_b)
echo "c_side_f = $&cside"

* hold time from three samples 40 us apart, so the decay's end point drops out
meas tran ih0 find di at=32u
meas tran ih1 find di at=72u
meas tran ih2 find di at=112u
let ratio = (ih0 - ih1) / (ih1 - ih2)
if ratio > 1
  let tau = 40u / ln(ratio)
  echo "hold_tau_s = $&tau"
else
  echo "the integrator does not decay monotonically, no hold time"
end
.endc
.end
