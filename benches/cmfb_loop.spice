cmfb loop: common-mode loop gain of one path with the integrator reset closed
.include ../spice/gwalock_core.spice

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vr vr 0 0.6
rr vr vref 10k
rt vr vtia 10k
vc vc 0 {0.6*vdd}
rc vc vcm 10k
ib ib 0 0.2u
is1 vdd vstn 80n
xdn vstn vstn vss vss sg13_lv_nmos w=2u l=8u ng=1
is2 vstp vss 80n
xdp vstp vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* static lo and chop, steps idle, reset closed
vlo lo 0 0
vlob lob 0 {vdd}
vz z 0 0
vzb zb 0 {vdd}

* loop broken at the load gates, which are gate loads only
xm vref vtia lo lob ib vcm cmo pg outp outn vdd vss gwalock_mult
vx pg cmo dc 0 ac 1
xi outp outn z zb z zb z zb zb z vstn vstp intp intn vdd vss gwalock_integ

* comparator inputs
cl1 intp 0 40f
cl2 intn 0 40f

.option method=gear reltol=1e-4
.control
op
let dm = 1000 * (v(intp) - v(intn))
let cm = 1000 * ((v(intp) + v(intn)) / 2 - v(vcm))
print dm cm
let int_dm_mv = dm
let int_cm_mv = cm
echo "int_dm_mv = $&int_dm_mv"
echo "int_cm_mv = $&int_cm_mv"
set centred = 0
if abs(int_dm_mv) < 20
  set centred = 1
end
ac dec 40 10 100meg
let t = -v(cmo) / v(pg)
let tmag = db(t)
let tph = 180 / pi * cph(t)
meas ac dc_gain_db find tmag at=10
meas ac ugf when tmag=0 fall=1
meas ac phase_ugf find tph at=ugf
let ugf_khz = ugf / 1000
let pm = 180 + phase_ugf
echo "ugf_khz = $&ugf_khz"
if $centred = 1
  echo "pm_deg = $&pm"
else
  echo "integrators off centre by more than 20 mV, no margin given"
end
.endc
.end
