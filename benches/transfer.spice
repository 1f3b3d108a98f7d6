transfer: count against input amplitude, ten frames on stepped resistors
.include ../spice/gwalock_afe.spice
.include gwalock_ctrl.inc

.param tr=5n tclk=2.5u tref=100u tstart=26.25u tframe={4*tref}
* lag: clocks by which the stimulus follows ref_i, 0 for the I path and 10 for the Q path
.param lag=0
* the I pass switches at the stimulus's zero crossing, 1.25 us before a frame starts. The Q pass has
* its peak there, so it switches 20 ns after the frame starts, inside the reset, and the TIA's
* 1 us settling falls into the new frame
.param tsw0={tstart + min(lag, 1) * (tclk / 2 + 20n)}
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

* stimulus, running from the start and rising through vref lag clocks after ref_i
vs vs 0 sin({0.6-vos} 10m 10k 0 0 {-360 * 10k * (tstart + lag * tclk)})
rsrc vs stim 100

* one resistor a frame: 100k (calibration), open, then 0.15 to 2 times full scale
* each value is less the 100 ohm of the stimulus source
scal stim ecal gcal 0 swon
rcal ecal elec 99.9k
vgcal gcal 0 pwl(0 1 {tsw0+tframe} 1 {tsw0+tframe+tr} 0)
.subckt window a b params: value=1meg first=2 width=1
s1 a c g 0 swon
r1 c b {value}
vg g 0 pwl(0 0 {tsw0+first*tframe} 0 {tsw0+first*tframe+tr} 1
+ {tsw0+(first+width)*tframe} 1 {tsw0+(first+width)*tframe+tr} 0)
.ends window
xr3 stim elec window value=666.6k first=2
xr4 stim elec window value=332.9k first=3
xr5 stim elec window value=199.9k first=4
xr6 stim elec window value=133.2k first=5
xr7 stim elec window value=99.9k first=6
xr8 stim elec window value=79.9k first=7
xr9 stim elec window value=66.6k first=8
xr10 stim elec window value=49.9k first=9 width=2
.model swon sw vt=0.5 vh=0.1 ron=1m roff=1t
cel elec 0 2p

* channel
xafe elec vref vclamp istep clk pdl clampl loil loql chopl upil dnil upql dnql rstl
+ hi_i lo_i_cmp hi_q lo_q_cmp vtia vdd vss gwalock_afe
xctl clk rst_n pd ref_i ref_q hi_i lo_i_cmp hi_q lo_q_cmp pdl clampl loil loql chopl
+ upil dnil upql dnql rstl ready valid ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss gwalock_ctrl_cosim

* xspice cuts trtol to 1, which is kept, as in the channel bench
.option reltol=1e-3 klu
.control
save v(vdd) v(valid) v(ready) v(xafe.intp_i) v(xafe.intn_i) v(xafe.intp_q) v(xafe.intn_q)
+ v(ci0) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(ci7) v(ci8)
+ v(cq0) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6) v(cq7) v(cq8)
+ v(hi_i) v(lo_i_cmp) v(hi_q) v(lo_q_cmp) v(vtia) v(vref) v(loil) v(loql) v(chopl)
* the run pauses 1.5 ns before every rising clock edge and resumes, and steps at most 25 ns
* without both, ngspice stops with 'timestep too small' at some clock edges (doc/notes.md)
let tpause = 2.5u - 1.6n
let tend = 4032u
stop when time > $&tpause
tran 20n $&tend 0 25n
while tpause < tend - 3u
  let tpause = tpause + 2.5u
  delete all
  stop when time > $&tpause
  resume
end
delete all
resume

* every frame that ended; a stopped run keeps the frames before the stop
let half = v(vdd)[length(v(vdd)) - 1] / 2
let ti = v(xafe.intp_i) - v(xafe.intn_i)
let tq = v(xafe.intp_q) - v(xafe.intn_q)
let refi = (v(loil) gt half) + (v(chopl) gt half) - 2 * (v(loil) gt half) * (v(chopl) gt half)
let refq = (v(loql) gt half) + (v(chopl) gt half) - 2 * (v(loql) gt half) * (v(chopl) gt half)
let demi = (v(vref) - v(vtia)) * (1 - 2 * refi)
let demq = (v(vref) - v(vtia)) * (2 * refq - 1)
let tlast = time[length(time) - 1]
echo "t_end_us = $&tlast" > transfer.txt
let frames = 0
let tprevious = 0
foreach frame 1 2 3 4 5 6 7 8 9 10
  let tvalid = 0
  meas tran tvalid when v(valid)=$&half rise=$frame
  if tvalid le tprevious
    break
  end
  let tprevious = tvalid
  if tvalid + 2.1u > tlast
    break
  end
  let frames = $frame

  * counts, two's complement, read 2 us after valid
  let tread = tvalid + 2u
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

  * residue and last decision 5 ns before the frame's last clock edge, which also starts the reset
  let tedge = floor(tvalid / 2.5u) * 2.5u
  let tres = tedge - 5n
  meas tran residue_i find ti at=$&tres
  meas tran residue_q find tq at=$&tres
  meas tran hi_i find v(hi_i) at=$&tres
  meas tran lo_i find v(lo_i_cmp) at=$&tres
  meas tran hi_q find v(hi_q) at=$&tres
  meas tran lo_q find v(lo_q_cmp) at=$&tres
  let last_i = (hi_i gt half) - (lo_i gt half)
  let last_q = (hi_q gt half) - (lo_q gt half)

  * the TIA output demodulated by each multiplier's own reference over the frame, in mV
  let tfirst = tedge - 400u
  meas tran dem_i integ demi from=$&tfirst to=$&tedge
  meas tran dem_q integ demq from=$&tfirst to=$&tedge
  let dem_i = dem_i / 400u * 1000
  let dem_q = dem_q / 400u * 1000
  let residue_i = residue_i * 1000
  let residue_q = residue_q * 1000
  let tvalid = tvalid * 1e6

  echo "frame_$frame = $&tvalid $&count_i $&count_q $&residue_i $&residue_q $&last_i $&last_q $&dem_i $&dem_q" >> transfer.txt
end
echo "frames = $&frames" >> transfer.txt
echo "frames = $&frames"
.endc
.end
