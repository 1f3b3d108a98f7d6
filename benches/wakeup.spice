wakeup: pd release with the calibration resistor or the randles sensor driven
.include ../spice/gwalock_afe.spice
.include gwalock_ctrl.inc

.param tr=5n tclk=2.5u tref=100u tstart=26.25u tup=31.25u
* sensor: 0 for the calibration resistor at elec, 1 for the randles sensor
.param sensor=0
.csparam tstop={tup+130u}

* supply and logic inputs: down until tup
* pd falls at a falling clk edge, as the logic's inputs change, 95 us before a ref_i rise
* this is the slowest case for ready; pd up to 250 ns later, as the flow's sdc allows, shortens
* ready and the follower phase before the clamp release by as much
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0 {tr} {tr} {tclk/2-tr} {tclk})
rck ck clk 1k
vrn rn 0 pwl(0 0 1u 0 {1u+tr} {vdd})
rrn rn rst_n 1k
vpd pdin 0 pwl(0 {vdd} {tup} {vdd} {tup+tr} 0)
rpd pdin pd 1k
vri ri 0 pulse(0 {vdd} {tstart} {tr} {tr} {tref/2-tr} {tref})
rri ri ref_i 1k
vrq rq 0 pulse(0 {vdd} {tstart+10*tclk} {tr} {tr} {tref/2-tr} {tref})
rrq rq ref_q 1k
vr vr 0 0.6
rr vr vref 10k
vcl vcl 0 0.6
rcl vcl vclamp 1k
bst vdd istep i = 80n * tanh((v(vdd) - v(istep)) / 50m)

* load, driven: the calibration resistor or the randles sensor
* 100 ohm of rs and of the resistor is the stimulus source
vs vs 0 sin(0.6 10m 10k {tstart})
rsrc vs stim 100
vld ld 0 {sensor}
ssen stim sa ld 0 swon
scal stim sb ld 0 swoff
rsen sa sx 9.9k
rct sx elec 200k
cdl sx elec 80p
rcal sb elec 99.9k
.model swon sw vt=0.5 vh=0.1 ron=1m roff=1t
.model swoff sw vt=0.5 vh=0.1 ron=1t roff=1m
cel elec 0 2p

xafe elec vref vclamp istep clk pdl clampl loil loql chopl upil dnil upql dnql rstl
+ hi_i lo_i_cmp hi_q lo_q_cmp vtia vdd vss gwalock_afe
xctl clk rst_n pd ref_i ref_q hi_i lo_i_cmp hi_q lo_q_cmp pdl clampl loil loql chopl
+ upil dnil upql dnql rstl ready valid ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss gwalock_ctrl_cosim

.option method=gear reltol=1e-4
.control
save v(vdd) v(pd) v(ready) v(vtia) v(pdl) v(clampl)
tran 20n $&tstop 0 50n
let half = v(vdd)[0]/2

* edges of the wake-up sequence, each checked before use
let tdown = 0
let tready = 0
let tbias = 0
let tclamp = 0
meas tran tdown when v(pd)=$&half fall=1
meas tran tready when v(ready)=$&half rise=1
meas tran tbias when v(pdl)=$&half fall=1
meas tran tclamp when v(clampl)=$&half fall=1
if tdown > 0
  if tready > tdown
    let ready_us = (tready - tdown)*1e6
    echo "ready_us = $&ready_us"
  else
    echo "ready never rose after the pd release"
  end
  if tbias > tdown
    let bias_release_us = (tbias - tdown)*1e6
    echo "bias_release_us = $&bias_release_us"
  end
  if tclamp > tdown
    let clamp_release_us = (tclamp - tdown)*1e6
    echo "clamp_release_us = $&clamp_release_us"
  end
else
  echo "pd never fell"
end

* settling: vtia at ready against one stimulus period later, over the swing amplitude in that period
let tlater = tready + 100u
if tready > tdown & tdown > 0 & tlater < tstop - 1u
  meas tran v_ready find v(vtia) at=$&tready
  meas tran v_later find v(vtia) at=$&tlater
  meas tran v_max max v(vtia) from=$&tready to=$&tlater
  meas tran v_min min v(vtia) from=$&tready to=$&tlater
  let amplitude = (v_max - v_min)/2
  let tia_error_pct = 100*abs(v_ready - v_later)/amplitude
  let amplitude_mv = amplitude*1e3
  echo "amplitude_mv = $&amplitude_mv"
  echo "tia_error_pct = $&tia_error_pct"
else
  echo "no settling figure: ready missing or too late for a full period"
end
.endc
.end
