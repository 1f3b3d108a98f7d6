powerdown: supply current with pd high, istep drawn from vdd
.include ../spice/gwalock_afe.spice
.include gwalock_ctrl.inc

.param tr=5n tclk=2.5u tref=100u tstart=26.25u

* supply and logic inputs: awake, then down at 30 us
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0 {tr} {tr} {tclk/2-tr} {tclk})
rck ck clk 1k
vrn rn 0 pwl(0 0 1u 0 {1u+tr} {vdd})
rrn rn rst_n 1k
vpd pdin 0 pwl(0 {vdd} 2u {vdd} {2u+tr} 0 30u 0 {30u+tr} {vdd})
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

* calibration resistor, driven
vs vs 0 sin(0.6 10m 10k {tstart})
rsrc vs stim 100
rcal stim elec 99.9k
cel elec 0 2p

xafe elec vref vclamp istep clk pdl clampl loil loql chopl upil dnil upql dnql rstl
+ hi_i lo_i_cmp hi_q lo_q_cmp vtia vdd vss gwalock_afe
xctl clk rst_n pd ref_i ref_q hi_i lo_i_cmp hi_q lo_q_cmp pdl clampl loil loql chopl
+ upil dnil upql dnql rstl ready valid ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss gwalock_ctrl_cosim

.option method=gear reltol=1e-4
.control
save i(vdd) i(vcl) v(pdin)
tran 20n 61u 0 50n
let idd = -i(vdd) * 1e9
let iclamp = -i(vcl) * 1e9
meas tran idd_awake_na avg idd from=20u to=30u

* window from 20 to 30 us after pd rose, nothing printed if pd is not seen
let tpd = 0
meas tran tpd when v(pdin)=0.6 rise=1
if tpd > 25e-6
  let from = tpd + 20e-6
  let to = tpd + 30e-6
  meas tran idd_na avg idd from=$&from to=$&to
  meas tran idd_max_na max idd from=$&from to=$&to
  meas tran clamp_na avg iclamp from=$&from to=$&to
else
  echo "pd rise not found, no power-down figures"
end
.endc
.end
