model integ: steps across zero, capacitance from a bench current, and the hold, zero input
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

* reset until 5 us, then a bench current into intp and out of intn from 5.5 to 8.6 us that leaves
* the integrator near its upper threshold, so that the up step from 9 us and the down step from 13 us
* each cross zero as the channel's steps do; a step's charge depends on where it starts
* the bench current of each sign from 17.5 and from 23.5 us, each after a reset, for the capacitance;
* an up step from 30 us, then the hold with no input to 115 us
vup up 0 pwl(0 0 9u 0 {9u+tr} {vdd} 11.5u {vdd} {11.5u+tr} 0 30u 0 {30u+tr} {vdd} 32.5u {vdd} {32.5u+tr} 0)
vupb upb 0 pwl(0 {vdd} 9u {vdd} {9u+tr} 0 11.5u 0 {11.5u+tr} {vdd} 30u {vdd} {30u+tr} 0 32.5u 0 {32.5u+tr} {vdd})
vdn dn 0 pwl(0 0 13u 0 {13u+tr} {vdd} 15.5u {vdd} {15.5u+tr} 0)
vdnb dnb 0 pwl(0 {vdd} 13u {vdd} {13u+tr} 0 15.5u 0 {15.5u+tr} {vdd})
vrs rs 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 16u 0 {16u+tr} {vdd} 17u {vdd} {17u+tr} 0
+ 22u 0 {22u+tr} {vdd} 23u {vdd} {23u+tr} 0 28u 0 {28u+tr} {vdd} 29u {vdd} {29u+tr} 0)
vrsb rsb 0 pwl(0 0 5u 0 {5u+tr} {vdd} 16u {vdd} {16u+tr} 0 17u 0 {17u+tr} {vdd}
+ 22u {vdd} {22u+tr} 0 23u 0 {23u+tr} {vdd} 28u {vdd} {28u+tr} 0 29u 0 {29u+tr} {vdd})
iin intn_i intp_i pwl(0 0 5.5u 0 {5.5u+tr} 40n 8.6u 40n {8.6u+tr} 0
+ 17.5u 0 {17.5u+tr} 40n 21.5u 40n {21.5u+tr} 0 23.5u 0 {23.5u+tr} -40n 27.5u -40n {27.5u+tr} 0)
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
tran 10n 115u
let di = v(intp_i) - v(intn_i)

* steps across zero; the leak's share cancels about zero and the offset current is left in
meas tran a0 find di at=8.9u
meas tran a1 find di at=11.6u
meas tran b0 find di at=12.9u
meas tran b1 find di at=15.6u
let up_v = a0 - a1
let down_v = b1 - b0
echo "step_up_v = $&up_v"
echo "step_down_v = $&down_v"
echo "step_start_v = $&a0"

* slopes with the bench current of each sign; the multiplier's offset current cancels in the difference
meas tran ia0 find di at=18u
meas tran ia1 find di at=21u
meas tran ib0 find di at=24u
meas tran ib1 find di at=27u
let slope_a = (ia1 - ia0) / 3u
let slope_b = (ib1 - ib0) / 3u
let cside = 4 * 40n / (slope_a - slope_b)
echo "c_side_f = $&cside"

* hold time from three samples 40 us apart, so the decay's end point drops out
meas tran ih0 find di at=34u
meas tran ih1 find di at=74u
meas tran ih2 find di at=114u
let ratio = (ih0 - ih1) / (ih1 - ih2)
if ratio > 1
  let tau = 40u / ln(ratio)
  echo "hold_tau_s = $&tau"
else
  echo "the integrator does not decay monotonically, no hold time"
end
.endc
.end
