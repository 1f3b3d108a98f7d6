core step: one 80 nA up pulse of 2.5 us on both paths, zero input
.include ../spice/gwalock_core.spice

.param tr=5n

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vr vr 0 0.6
rr vr vref 10k
rt vr vtia 1k
vc vc 0 {0.6*vdd}
rc vc vcm 10k
ii ib_mi 0 0.2u
iq ib_mq 0 0.2u
is1 vdd vstn 80n
xdn vstn vstn vss vss sg13_lv_nmos w=2u l=8u ng=1
is2 vstp vss 80n
xdp vstp vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* static lo and chop, no down step
vlo lo 0 0
vlob lob 0 {vdd}
vch ch 0 0
vchb chb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* reset until 5 us, then one up pulse from 6 us to 8.5 us
vup up 0 pwl(0 0 6u 0 {6u+tr} {vdd} 8.5u {vdd} {8.5u+tr} 0)
vupb upb 0 pwl(0 {vdd} 6u {vdd} {6u+tr} 0 8.5u 0 {8.5u+tr} {vdd})
vrs rs 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0)
vrsb rsb 0 pwl(0 0 5u 0 {5u+tr} {vdd})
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

xc vref vtia ib_mi ib_mq vcm pg_i pg_i pg_q pg_q vstn vstp lod lobd lod lobd chd chbd
+ upd upbd dnd dnbd upd upbd dnd dnbd rsd rsbd ip_i in_i ip_q in_q vdd vss gwalock_core

* comparator input loads
cl1 ip_i 0 20f
cl2 in_i 0 20f
cl3 ip_q 0 20f
cl4 in_q 0 20f

.control
save v(ip_i) v(in_i) v(ip_q) v(in_q)
tran 10n 10u
let di = v(ip_i) - v(in_i)
let dq = v(ip_q) - v(in_q)
meas tran i0 find di at=5.9u
meas tran i1 find di at=8.7u
meas tran i2 find di at=9.9u
meas tran q0 find dq at=5.9u
meas tran q1 find dq at=8.7u
meas tran q2 find dq at=9.9u
* the product's drift after the pulse is taken out of the step
let step_i = -1000 * (i1 - i0 - (i2 - i1) / 1.2u * 2.8u)
let step_q = -1000 * (q1 - q0 - (q2 - q1) / 1.2u * 2.8u)
echo "step_mv = $&step_i"
echo "step_q_mv = $&step_q"
.endc
.end
