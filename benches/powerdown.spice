powerdown: current drawn from vdd, vclamp, vref and istep with pd high, clock running, sensor at rest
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

* analog pins, each on its own source so that every pin is measured once
* the istep reference has its own supply, since from vdd it would add to the vdd pin's reading
vmdd vdd vdd_pin 0
vr vr 0 0.6
rr vr vref 10k
vcl vcl 0 0.6
rcl vcl vclamp 1k
vst vst 0 {vdd}
bst vst istep i = 80n * tanh((v(vst) - v(istep)) / 50m)

* randles sensor, stimulus at its dc level so that vclamp carries no signal current
* 100 ohm of rs is the stimulus source
vs vs 0 0.6
rsrc vs stim 100
rsen stim sx 9.9k
rct sx elec 200k
cdl sx elec 80p
cel elec 0 2p

xafe elec vref vclamp istep clk pdl clampl loil loql chopl upil dnil upql dnql rstl
+ hi_i lo_i_cmp hi_q lo_q_cmp vtia vdd_pin vss gwalock_afe
xctl clk rst_n pd ref_i ref_q hi_i lo_i_cmp hi_q lo_q_cmp pdl clampl loil loql chopl
+ upil dnil upql dnql rstl ready valid ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss gwalock_ctrl_cosim

.option method=gear reltol=1e-4
.control
save i(vmdd) i(vcl) i(vr) i(vst) v(pdin)
tran 20n 331u 0 50n
let ivdd = i(vmdd) * 1e9
let ivclamp = -i(vcl) * 1e9
let ivref = -i(vr) * 1e9
let iistep = -i(vst) * 1e9
let itotal = ivdd + ivclamp + ivref + iistep
meas tran idd_awake_na avg ivdd from=20u to=30u

* window from 270 to 300 us after pd rose, nothing printed if pd is not seen
* the drawn core's floating nodes and the ota's tail settle by their own leakage over about 250 us
* at ff_hot, and 20 to 30 us after pd they still add about 6 nA, which idd_early_na shows
let tpd = 0
meas tran tpd when v(pdin)=0.6 rise=1
if tpd > 25e-6
  let from = tpd + 270e-6
  let to = tpd + 300e-6
  meas tran idd_vdd_na avg ivdd from=$&from to=$&to
  meas tran idd_vclamp_na avg ivclamp from=$&from to=$&to
  meas tran idd_vref_na avg ivref from=$&from to=$&to
  meas tran idd_istep_na avg iistep from=$&from to=$&to
  meas tran idd_na avg itotal from=$&from to=$&to
  meas tran idd_max_na max itotal from=$&from to=$&to
  let early_from = tpd + 20e-6
  let early_to = tpd + 30e-6
  meas tran idd_early_na avg itotal from=$&early_from to=$&early_to
else
  echo "pd rise not found, no power-down figures"
end
.endc
.end
