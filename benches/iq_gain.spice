iq gain: the same input on both paths, slope per step
.include ../spice/gwalock_core.spice

.param vin=0.05 tr=5n

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vr vr 0 0.6
rr vr vref 10k
vt vt 0 pwl(0 0.6 13u 0.6 13.5u {0.6-vin})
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

* one up step, one down step, then the slope
vup up 0 pwl(0 0 6u 0 {6u+tr} {vdd} 8.5u {vdd} {8.5u+tr} 0)
vupb upb 0 pwl(0 {vdd} 6u {vdd} {6u+tr} 0 8.5u 0 {8.5u+tr} {vdd})
vdn dn 0 pwl(0 0 10u 0 {10u+tr} {vdd} 12.5u {vdd} {12.5u+tr} 0)
vdnb dnb 0 pwl(0 {vdd} 10u {vdd} {10u+tr} 0 12.5u 0 {12.5u+tr} {vdd})
vrs rs 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 13u 0 {13u+tr} {vdd} 14u {vdd} {14u+tr} 0)
vrsb rsb 0 pwl(0 0 5u 0 {5u+tr} {vdd} 13u {vdd} {13u+tr} 0 14u 0 {14u+tr} {vdd})
rd1 up upd 1k
rd2 upb upbd 1k
rd3 dn dnd 1k
rd4 dnb dnbd 1k
rd5 rs rsd 1k
rd6 rsb rsbd 1k

xc vref vtia ib_mi ib_mq vcm vstn vstp lo lob lo lob ch chb
+ upd upbd dnd dnbd upd upbd dnd dnbd rsd rsbd ip_i in_i ip_q in_q vdd vss gwalock_core

* comparator input loads
cl1 ip_i 0 20f
cl2 in_i 0 20f
cl3 ip_q 0 20f
cl4 in_q 0 20f

.option method=gear reltol=1e-4
.control
save v(ip_i) v(in_i) v(ip_q) v(in_q) v(vref) v(vtia)
tran 10n 19.5u
let di = v(ip_i) - v(in_i)
let dq = v(ip_q) - v(in_q)
meas tran i0 find di at=5.9u
meas tran i1 find di at=8.7u
meas tran i2 find di at=9.9u
meas tran i3 find di at=12.7u
meas tran q0 find dq at=5.9u
meas tran q1 find dq at=8.7u
meas tran q2 find dq at=9.9u
meas tran q3 find dq at=12.7u
meas tran is0 find di at=15u
meas tran is1 find di at=19u
meas tran qs0 find dq at=15u
meas tran qs1 find dq at=19u
let vind = v(vref) - v(vtia)
meas tran vinm find vind at=17u
let drift_i = (i2 - i1) / 1.2u
let drift_q = (q2 - q1) / 1.2u
let up_i = 1000 * (i1 - i0 - drift_i * 2.8u)
let dn_i = 1000 * (i3 - i2 - drift_i * 2.8u)
let up_q = 1000 * (q1 - q0 - drift_q * 2.8u)
let dn_q = 1000 * (q3 - q2 - drift_q * 2.8u)
let g_i = (is1 - is0) / 4u / vinm / (abs(up_i) + abs(dn_i)) * 2000
let g_q = (qs1 - qs0) / 4u / vinm / (abs(up_q) + abs(dn_q)) * 2000
let mismatch = 200 * abs(g_i - g_q) / abs(g_i + g_q)
echo "mismatch_pct = $&mismatch"
echo "step_up_i_mv = $&up_i"
echo "step_dn_i_mv = $&dn_i"
echo "step_up_q_mv = $&up_q"
echo "step_dn_q_mv = $&dn_q"
echo "gain_i_per_s = $&g_i"
echo "gain_q_per_s = $&g_q"
.endc
.end
