cmfb loop: common-mode loop gain of the i path on the core, with the integrator resets closed
.include ../spice/gwalock_core.spice

* supplies and bias, each multiplier fed as in the channel
vdd vdd 0 {vdd}
vss vss 0 0
vr vr 0 0.6
rr vr vref 10k
rt vr vtia 10k
vc vc 0 {0.6*vdd}
rc vc vcm 10k
ii ib_mi 0 0.2u
iq ib_mq 0 0.2u
is1 vdd vstn 80n
xdn vstn vstn vss vss sg13_lv_nmos w=2u l=8u ng=1
is2 vstp vss 80n
xdp vstp vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* static lo and chop, steps idle, reset closed
vlo lo 0 0
vlob lob 0 {vdd}
vz z 0 0
vzb zb 0 {vdd}

* the i loop broken between its cmfb diode and load gate ports, with a series voltage and a shunt current
* injection. The voltage injection alone reads about 20 deg too much margin at ff_hot, because the load
* gates' current returns through it into the diode. The q loop stays closed.
vmy cmo_i ny dc 0
vinj nx ny dc 0 ac 1
iinj 0 ny dc 0 ac 0
vmx nx pg_i dc 0
xc vref vtia ib_mi ib_mq vcm cmo_i pg_i pg_q pg_q vstn vstp lo lob lo lob z zb
+ z zb z zb z zb z zb zb z intp intn intp_q intn_q vdd vss gwalock_core

* comparator inputs
cl1 intp 0 40f
cl2 intn 0 40f
cl3 intp_q 0 40f
cl4 intn_q 0 40f

.option method=gear reltol=1e-4
.control
op
let int_dm_mv = 1000 * (v(intp) - v(intn))
let int_cm_mv = 1000 * ((v(intp) + v(intn)) / 2 - v(vcm))
echo "int_dm_mv = $&int_dm_mv"
echo "int_cm_mv = $&int_cm_mv"
set centred = 0
if abs(int_dm_mv) < 20
  set centred = 1
end

* voltage injection
ac dec 40 10 100meg
let tv = -v(ny) / v(nx)
set tvplot = $curplot

* current injection, then middlebrook's combination of the two
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 100meg
let ti = -i(vmy) / i(vmx)
let tv = {$tvplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = db(t)
let tph = 180 / pi * cph(t)
meas ac dc_gain_db find tmag at=10

* first unity crossing, interpolated on log frequency
let n = length(tmag)
let k = 1
let hit = 0
while k < n
  if hit = 0
    if tmag[k] < 0
      if tmag[k-1] >= 0
        let hit = k
      end
    end
  end
  let k = k + 1
end
if hit > 0
  let m0 = tmag[hit-1]
  let m1 = tmag[hit]
  let x = m0 / (m0 - m1)
  let f0 = real(frequency[hit-1])
  let f1 = real(frequency[hit])
  let ugf_khz = f0 * (f1 / f0)^x / 1e3
  let pm = 180 + tph[hit-1] + x * (tph[hit] - tph[hit-1])
  echo "ugf_khz = $&ugf_khz"
  if $centred = 1
    echo "pm_deg = $&pm"
  else
    echo "integrators off centre by more than 20 mV, no margin given"
  end
else
  echo "loop gain never crosses unity, no margin given"
end
.endc
.end
