iq gain: the same input on both paths, slope per step, offset and hold time
.include ../spice/gwalock_core.spice

.param vin=0.05 tr=5n

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vr vr 0 0.6
rr vr vref 10k
vt vt 0 pwl(0 0.6 13u 0.6 13.5u {0.6-vin} 19.5u {0.6-vin} 20u {0.6+vin} 26u {0.6+vin} 26.5u 0.6)
rt vt vtia 1k
vc vc 0 {0.6*vdd}
rc vc vcm 10k
ii ib_mi 0 0.2u
iq ib_mq 0 0.2u
is1 vdd vstn 80n
xdn vstn vstn vss vss sg13_lv_nmos w=2u l=8u ng=1
is2 vstp vss 80n
xdp vstp vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* static lo and chop
vlo lo 0 0
vlob lob 0 {vdd}
vch ch 0 0
vchb chb 0 {vdd}

* steps, then a slope at each input sign, then a step left to decay with no input
vup up 0 pwl(0 0 6u 0 {6u+tr} {vdd} 8.5u {vdd} {8.5u+tr} 0 28u 0 {28u+tr} {vdd} 30.5u {vdd} {30.5u+tr} 0)
vupb upb 0 pwl(0 {vdd} 6u {vdd} {6u+tr} 0 8.5u 0 {8.5u+tr} {vdd} 28u {vdd} {28u+tr} 0 30.5u 0 {30.5u+tr} {vdd})
vdn dn 0 pwl(0 0 10u 0 {10u+tr} {vdd} 12.5u {vdd} {12.5u+tr} 0)
vdnb dnb 0 pwl(0 {vdd} 10u {vdd} {10u+tr} 0 12.5u 0 {12.5u+tr} {vdd})
vrs rs 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 13u 0 {13u+tr} {vdd} 14u {vdd} {14u+tr} 0
+ 19.5u 0 {19.5u+tr} {vdd} 20.5u {vdd} {20.5u+tr} 0 26u 0 {26u+tr} {vdd} 27u {vdd} {27u+tr} 0)
vrsb rsb 0 pwl(0 0 5u 0 {5u+tr} {vdd} 13u {vdd} {13u+tr} 0 14u 0 {14u+tr} {vdd}
+ 19.5u {vdd} {19.5u+tr} 0 20.5u 0 {20.5u+tr} {vdd} 26u {vdd} {26u+tr} 0 27u 0 {27u+tr} {vdd})
rd1 up upd 1k
rd2 upb upbd 1k
rd3 dn dnd 1k
rd4 dnb dnbd 1k
rd5 rs rsd 1k
rd6 rsb rsbd 1k

xc vref vtia ib_mi ib_mq vcm pg_i pg_i pg_q pg_q vstn vstp lo lob lo lob ch chb
+ upd upbd dnd dnbd upd upbd dnd dnbd rsd rsbd ip_i in_i ip_q in_q vdd vss gwalock_core

* comparator input loads
cl1 ip_i 0 20f
cl2 in_i 0 20f
cl3 ip_q 0 20f
cl4 in_q 0 20f

.option method=gear reltol=1e-4
.control
save v(ip_i) v(in_i) v(ip_q) v(in_q) v(vref) v(vtia)
tran 10n 113u
let di = v(ip_i) - v(in_i)
let dq = v(ip_q) - v(in_q)
let vind = v(vref) - v(vtia)

* step sizes, less the drift between them
meas tran i0 find di at=5.9u
meas tran i1 find di at=8.7u
meas tran i2 find di at=9.9u
meas tran i3 find di at=12.7u
meas tran q0 find dq at=5.9u
meas tran q1 find dq at=8.7u
meas tran q2 find dq at=9.9u
meas tran q3 find dq at=12.7u
let drift_i = (i2 - i1) / 1.2u
let drift_q = (q2 - q1) / 1.2u
let up_i = 1000 * (i1 - i0 - drift_i * 2.8u)
let dn_i = 1000 * (i3 - i2 - drift_i * 2.8u)
let up_q = 1000 * (q1 - q0 - drift_q * 2.8u)
let dn_q = 1000 * (q3 - q2 - drift_q * 2.8u)

* slopes with vtia below and above vref, each over 4 us after a reset
meas tran ia0 find di at=15u
meas tran ia1 find di at=19u
meas tran qa0 find dq at=15u
meas tran qa1 find dq at=19u
meas tran vina find vind at=17u
meas tran ib0 find di at=21.5u
meas tran ib1 find di at=25.5u
meas tran qb0 find dq at=21.5u
meas tran qb1 find dq at=25.5u
meas tran vinb find vind at=23.5u
let slope_ia = (ia1 - ia0) / 4u
let slope_qa = (qa1 - qa0) / 4u
let slope_ib = (ib1 - ib0) / 4u
let slope_qb = (qb1 - qb0) / 4u

* gain per unit input and per step; the offset current cancels in the difference
* the offset is the mean slope on the nominal 3 pF a side, since the extracted core has no named capacitor.
* The corner's cmim spread (10 %) and about 100 fF of wire and comparator load are left out
let g_i = (slope_ia - slope_ib) / (vina - vinb) / (abs(up_i) + abs(dn_i)) * 2000
let g_q = (slope_qa - slope_qb) / (vina - vinb) / (abs(up_q) + abs(dn_q)) * 2000
let mismatch = 200 * abs(g_i - g_q) / abs(g_i + g_q)
let cint = 3e-12
let offset_i = 1e9 * cint * (slope_ia + slope_ib) / 4
let offset_q = 1e9 * cint * (slope_qa + slope_qb) / 4

* hold time from three samples 40 us apart, so the decay's end point drops out
* a mismatch sample's offset current carries the decay far off centre, so the figure is meant for nominal runs
meas tran ih0 find di at=32u
meas tran ih1 find di at=72u
meas tran ih2 find di at=112u
meas tran qh0 find dq at=32u
meas tran qh1 find dq at=72u
meas tran qh2 find dq at=112u
let ratio_i = (ih0 - ih1) / (ih1 - ih2)
let ratio_q = (qh0 - qh1) / (qh1 - qh2)

echo "mismatch_pct = $&mismatch"
echo "step_up_i_mv = $&up_i"
echo "step_dn_i_mv = $&dn_i"
echo "step_up_q_mv = $&up_q"
echo "step_dn_q_mv = $&dn_q"
echo "gain_i_per_s = $&g_i"
echo "gain_q_per_s = $&g_q"
echo "offset_i_na = $&offset_i"
echo "offset_q_na = $&offset_q"
if ratio_i > 1
  if ratio_q > 1
    let tau_i = 40 / ln(ratio_i)
    let tau_q = 40 / ln(ratio_q)
    let tau = tau_i
    if tau_q < tau_i
      let tau = tau_q
    end
    echo "tau_i_us = $&tau_i"
    echo "tau_q_us = $&tau_q"
    echo "tau_us = $&tau"
  else
    echo "q integrator does not decay monotonically, no hold time"
  end
else
  echo "i integrator does not decay monotonically, no hold time"
end
.endc
.end
