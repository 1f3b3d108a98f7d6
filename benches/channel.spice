channel: one frame on the 100 kohm calibration resistor, then one on the randles sensor
.include ../spice/gwalock_afe.spice
.include gwalock_ctrl.inc

.param tr=5n tclk=2.5u tref=100u tstart=26.25u
.param tswitch={tstart+4*tref}
* vos: an input offset forced at elec, as the stimulus's dc level below vref
.param vos=0

* supply and logic inputs
* the supply ramps up from 0 V, so that the run starts from a trivial operating point
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0 {tr} {tr} {tclk/2-tr} {tclk})
rck ck clk 1k

* solver aid, no load on the circuit: a breakpoint 1.5 ns before every rising clock edge,
* where the run below pauses and resumes
vbk bk 0 pulse(0 1u {tclk-2n} 0.5n 0.5n 0 {tclk})
rbk bk 0 1meg

vrn rn 0 pwl(0 0 1u 0 {1u+tr} {vdd})
rrn rn rst_n 1k
vpd pdin 0 pwl(0 {vdd} 2u {vdd} {2u+tr} 0)
rpd pdin pd 1k
vri ri 0 pulse(0 {vdd} {tstart} {tr} {tr} {tref/2-tr} {tref})
rri ri ref_i 1k
vrq rq 0 pulse(0 {vdd} {tstart+10*tclk} {tr} {tr} {tref/2-tr} {tref})
rrq rq ref_q 1k

* references: vref carries gate loads only, vclamp is the low-impedance clamp supply
vr vr 0 0.6
rr vr vref 10k
vcl vcl 0 0.6
rcl vcl vclamp 1k

* charge-step reference from vdd, with compliance at the rail
bst vdd istep i = 80n * tanh((v(vdd) - v(istep)) / 50m)

* stimulus, in phase with ref_i
vs vs 0 sin({0.6-vos} 10m 10k {tstart})
rsrc vs stim 100

* calibration resistor until the first frame ends, then the randles sensor
* the sensor is switched in at a zero crossing of the stimulus, where its cdl is within 0.5 mV of its settled voltage
* 100 ohm of rs and of the resistor is the stimulus source
vsw sw 0 pwl(0 0 {tswitch} 0 {tswitch+tr} 1)
ssen stim sa sw 0 swon
scal stim sb sw 0 swoff
rsen sa sx 9.9k
rct sx elec 200k
cdl sx elec 80p
rcal sb elec 99.9k
.model swon sw vt=0.5 vh=0.1 ron=1m roff=1t
.model swoff sw vt=0.5 vh=0.1 ron=1t roff=1m
cel elec 0 2p

* channel
xafe elec vref vclamp istep clk pdl clampl loil loql chopl upil dnil upql dnql rstl
+ hi_i lo_i_cmp hi_q lo_q_cmp vtia vdd vss gwalock_afe
xctl clk rst_n pd ref_i ref_q hi_i lo_i_cmp hi_q lo_q_cmp pdl clampl loil loql chopl
+ upil dnil upql dnql rstl ready valid ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss gwalock_ctrl_cosim

* xtrtol stays at its default: with xtrtol=3 six of the sign-off's eleven runs stopped on 37b9d74,
* and copies of all eleven ran through without it (doc/notes.md)
.option reltol=1e-3 klu
.control
save i(vdd) v(vdd) v(valid) v(ready) v(xafe.intp_i) v(xafe.intn_i) v(xafe.intp_q) v(xafe.intn_q)
+ v(ci0) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(ci7) v(ci8)
+ v(cq0) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6) v(cq7) v(cq8)
* the run pauses 1.5 ns before every rising clock edge and resumes, and steps at most 25 ns
* without both, ngspice stops with 'timestep too small' at some clock edges (doc/notes.md)
let tpause = 2.5u - 1.6n
stop when time > $&tpause
tran 20n 832u 0 25n
while tpause < 829u
  let tpause = tpause + 2.5u
  delete all
  stop when time > $&tpause
  resume
end
delete all
resume

* two results, at the frame ends; a missing edge leaves its time at zero
let half = v(vdd)[length(v(vdd)) - 1] / 2
let tready = 0
let tvalid1 = 0
let tvalid2 = 0
meas tran tready when v(ready)=$&half rise=1
meas tran tvalid1 when v(valid)=$&half rise=1
meas tran tvalid2 when v(valid)=$&half rise=2
if tvalid2 le tvalid1
  echo "the second frame never ended, no counts given"
  quit 1
end
let frame_us = (tvalid2 - tvalid1) * 1e6
echo "frame_us = $&frame_us"

* counts, two's complement
foreach frame 1 2
  if $frame = 1
    let tread = tvalid1 + 20u
  else
    let tread = tvalid2 + 2u
  end
  let count_i = 0
  let count_q = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8
    meas tran bi find v(ci$bit) at=$&tread
    meas tran bq find v(cq$bit) at=$&tread
    if $bit = 8
      let weight = -256
    end
    if bi > half
      let count_i = count_i + weight
    end
    if bq > half
      let count_q = count_q + weight
    end
    let weight = weight * 2
  end
  if $frame = 1
    let count_i_cal = count_i
    let count_q_cal = count_q
  else
    let count_i_sensor = count_i
    let count_q_sensor = count_q
  end
end
echo "count_i_sensor = $&count_i_sensor" > counts.txt
echo "count_q_sensor = $&count_q_sensor" >> counts.txt
echo "count_i_cal = $&count_i_cal" >> counts.txt
echo "count_q_cal = $&count_q_cal" >> counts.txt
echo "full_scale_count = $&count_i_cal"
echo "sensor_count_i = $&count_i_sensor"
echo "sensor_count_q = $&count_q_sensor"
echo "cal_count_q = $&count_q_cal"

* supply current over the sensor frame
let idd = -i(vdd) * 1e6
meas tran idd_ua avg idd from=$&tvalid1 to=$&tvalid2

* integrator swing and operating point, after the first frame start
foreach node intp_i intn_i intp_q intn_q
  meas tran max_$node max v(xafe.$node) from=30u to=826u
  meas tran min_$node min v(xafe.$node) from=30u to=826u
  meas tran mean_$node avg v(xafe.$node) from=30u to=826u
end

* integrator differentials for the datasheet's plot
wrdata integrators.txt v(xafe.intp_i)-v(xafe.intn_i) v(xafe.intp_q)-v(xafe.intn_q)
.endc
.end
