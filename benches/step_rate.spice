step rate: single and double steps on both paths, zero input
.include ../spice/gwalock_core.spice

.param tr=5n tclk=2.5u t0=5u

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

* static lo and chop
vlo lo 0 0
vlob lob 0 {vdd}
vch ch 0 0
vchb chb 0 {vdd}

* reset until t0, then clocks of tclk from t0: down in clock 2, up in 4 and in 6, down in 8 and 9,
* up in 11 and 12, down in 14 and in 16
.param tu1={t0+4*tclk} tu2={t0+6*tclk} tu3={t0+11*tclk}
.param td1={t0+2*tclk} td2={t0+8*tclk} td3={t0+14*tclk} td4={t0+16*tclk}
vup up 0 pwl(0 0 {tu1} 0 {tu1+tr} {vdd} {tu1+tclk} {vdd} {tu1+tclk+tr} 0
+ {tu2} 0 {tu2+tr} {vdd} {tu2+tclk} {vdd} {tu2+tclk+tr} 0
+ {tu3} 0 {tu3+tr} {vdd} {tu3+2*tclk} {vdd} {tu3+2*tclk+tr} 0)
vupb upb 0 pwl(0 {vdd} {tu1} {vdd} {tu1+tr} 0 {tu1+tclk} 0 {tu1+tclk+tr} {vdd}
+ {tu2} {vdd} {tu2+tr} 0 {tu2+tclk} 0 {tu2+tclk+tr} {vdd}
+ {tu3} {vdd} {tu3+tr} 0 {tu3+2*tclk} 0 {tu3+2*tclk+tr} {vdd})
vdn dn 0 pwl(0 0 {td1} 0 {td1+tr} {vdd} {td1+tclk} {vdd} {td1+tclk+tr} 0
+ {td2} 0 {td2+tr} {vdd} {td2+2*tclk} {vdd} {td2+2*tclk+tr} 0
+ {td3} 0 {td3+tr} {vdd} {td3+tclk} {vdd} {td3+tclk+tr} 0
+ {td4} 0 {td4+tr} {vdd} {td4+tclk} {vdd} {td4+tclk+tr} 0)
vdnb dnb 0 pwl(0 {vdd} {td1} {vdd} {td1+tr} 0 {td1+tclk} 0 {td1+tclk+tr} {vdd}
+ {td2} {vdd} {td2+tr} 0 {td2+2*tclk} 0 {td2+2*tclk+tr} {vdd}
+ {td3} {vdd} {td3+tr} 0 {td3+tclk} 0 {td3+tclk+tr} {vdd}
+ {td4} {vdd} {td4+tr} 0 {td4+tclk} 0 {td4+tclk+tr} {vdd})
vrs rs 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0)
vrsb rsb 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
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

.option method=gear reltol=1e-4
.control
save v(ip_i) v(in_i) v(ip_q) v(in_q)
tran 10n 55u
let di = v(ip_i) - v(in_i)
let dq = v(ip_q) - v(in_q)

* differential in the middle of every clock, from clock 0 to 18
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let tmid = 5u + ($k + 0.5) * 2.5u
  meas tran i$k find di at=$&tmid
  meas tran q$k find dq at=$&tmid
end

* drift from the idle clocks 0 and 1, then each burst less the drift over its span
* each single pair has one step towards zero and one away from it, so the level's share cancels in
* their mean. A run of steps loses once what a single loses every time: |double| - 2 |single|
foreach path i q
  let drift = ($path{1} - $path{0}) / 2.5u
  let d1 = 1000 * ($path{3} - $path{1} - drift * 5u)
  let u1 = 1000 * ($path{5} - $path{3} - drift * 5u)
  let u2 = 1000 * ($path{7} - $path{5} - drift * 5u)
  let dd = 1000 * ($path{10} - $path{7} - drift * 7.5u)
  let ud = 1000 * ($path{13} - $path{10} - drift * 7.5u)
  let d3 = 1000 * ($path{15} - $path{13} - drift * 5u)
  let d4 = 1000 * ($path{17} - $path{15} - drift * 5u)
  let single_up = (u1 + u2) / 2
  let single_dn = (d1 + d3) / 2
  let loss_up = abs(ud) - 2 * abs(single_up)
  let loss_dn = abs(dd) - 2 * abs(single_dn)
  echo "drift_$path = $&drift"
  echo "single_dn1_$path = $&d1"
  echo "single_up1_$path = $&u1"
  echo "single_up2_$path = $&u2"
  echo "double_dn_$path = $&dd"
  echo "double_up_$path = $&ud"
  echo "single_dn3_$path = $&d3"
  echo "single_dn4_$path = $&d4"
  echo "burst_loss_up_mv_$path = $&loss_up"
  echo "burst_loss_dn_mv_$path = $&loss_dn"
end
.endc
.end
