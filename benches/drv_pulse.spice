drv_pulse: reset one-shot, switch and clock edges, supply current of the drivers and comparators
.include ../spice/gwalock_drv.spice
.include ../spice/gwalock_core.spice
.include ../spice/gwalock_cmp.spice

.param tr=5n tclk=2.5u

* drivers and comparators on their own supplies, so their currents are theirs alone
vdrv vdrv 0 {vdd}
vcmp vcmp 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* logic inputs: pd and clamp released at 40 and 45 us, one frame reset at 52.5 us,
* then lo and chop, up and dn each toggled for a clock, then back to power-down at 72.5 us
vck ck 0 pulse(0 {vdd} 0 {tr} {tr} {tclk/2-tr} {tclk})
rck ck clk 1k
vpd pds 0 pwl(0 {vdd} 40u {vdd} {40u+tr} 0 72.5u 0 {72.5u+tr} {vdd})
rpd pds pdl 1k
vcl cls 0 pwl(0 {vdd} 45u {vdd} {45u+tr} 0 72.5u 0 {72.5u+tr} {vdd})
rcl cls clampl 1k
vrs rss 0 pwl(0 0 52.5u 0 {52.5u+tr} {vdd} 55u {vdd} {55u+tr} 0)
rrs rss rstl 1k
vlo los 0 pwl(0 0 57.5u 0 {57.5u+tr} {vdd} 60u {vdd} {60u+tr} 0)
rloi los loil 1k
rloq los loql 1k
rch los chopl 1k
vup ups 0 pwl(0 0 62.5u 0 {62.5u+tr} {vdd} 65u {vdd} {65u+tr} 0)
rui ups upil 1k
ruq ups upql 1k
vdn dns 0 pwl(0 0 67.5u 0 {67.5u+tr} {vdd} 70u {vdd} {70u+tr} 0)
rdi dns dnil 1k
rdq dns dnql 1k

xdrv clk pdl clampl loil loql chopl upil dnil upql dnql rstl clkc pd pd_b clamp clamp_b
+ lo_i lo_i_b lo_q lo_q_b chop chop_b up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b hold hold_b
+ vdrv vss gwalock_drv

* switch loads: the core, biased at its working point with its step mirrors off
vref vr 0 0.6
rref vr vref 10k
rtia vr vtia 10k
vcm vc 0 {0.6*vdd}
rcm vc vcm 10k
imi ib_mi 0 200n
imq ib_mq 0 200n
rstn vstn 0 10k
rstp vstp vdd 10k
xcore vref vtia ib_mi ib_mq vcm pg_i pg_i pg_q pg_q vstn vstp lo_i lo_i_b lo_q lo_q_b chop chop_b
+ up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b intp_i intn_i intp_q intn_q vdd vss
+ gwalock_core

* clock load: the four comparators on the integrators, thresholds held as in the bias block
vthp thps 0 {0.632*vdd}
rthp thps vthp 10k
cthp vthp 0 1.5p
vthn thns 0 {0.568*vdd}
rthn thns vthn 10k
cthn vthn 0 1.5p
xchi intp_i intn_i vthp vthn clkc hi_i hib_i vcmp vss gwalock_cmp
xcli intn_i intp_i vthp vthn clkc lo_i_cmp lob_i vcmp vss gwalock_cmp
xchq intp_q intn_q vthp vthn clkc hi_q hib_q vcmp vss gwalock_cmp
xclq intn_q intp_q vthp vthn clkc lo_q_cmp lob_q vcmp vss gwalock_cmp
cwck clkc 0 20f

* the i integrator is held 150 mV apart from 46 us until 0.5 us before the frame reset
vforce fa fb 150m
vfc fcs 0 pwl(0 0 46u 0 {46u+tr} 1 52u 1 {52u+tr} 0)
sfp intp_i fa fcs 0 swforce
sfn fb intn_i fcs 0 swforce
.model swforce sw vt=0.5 vh=0 ron=100 roff=1e12

.option method=gear reltol=1e-4
.control
save v(vdd) v(clk) v(intp_i) v(intn_i) i(vdrv) i(vcmp)
+ v(clkc) v(rst) v(rst_b) v(lo_i) v(lo_i_b) v(chop) v(chop_b) v(up_i) v(up_i_b) v(dn_i) v(dn_i_b)
+ v(pd) v(pd_b) v(clamp) v(clamp_b)
tran 2n 75u 0 5n
let vsup = v(vdd)[0]
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup
let vd = v(intp_i) - v(intn_i)

* one-shot at the frame reset
let rst_rise = 0
let rst_fall = 0
meas tran rst_rise when v(rst)=$&half rise=1 from=50u
meas tran rst_fall when v(rst)=$&half fall=1 from=50u
if rst_rise > 52.5u & rst_rise < 53u & rst_fall > rst_rise
  let width_ns = (rst_fall - rst_rise)*1e9
  echo "width_ns = $&width_ns"

  * discharge of the 150 mV pair, read 50 ns after the pulse
  let tread = rst_fall + 50n
  meas tran start find vd at=$&rst_rise
  meas tran rest find vd at=$&tread
  let start_mv = start*1e3
  let residual_mv = abs(rest)*1e3
  echo "start_mv = $&start_mv"
  echo "residual_mv = $&residual_mv"
else
  echo "no reset pulse between 52.5 and 53 us"
end

* 10 to 90 % edges of every driven net, both directions
let edge = 0
let missing = 0
foreach net clkc rst rst_b lo_i lo_i_b chop chop_b up_i up_i_b dn_i dn_i_b pd pd_b clamp clamp_b
  let trise = -1
  let tfall = -1
  meas tran trise trig v($net) val=$&low rise=last targ v($net) val=$&high rise=last
  meas tran tfall trig v($net) val=$&high fall=last targ v($net) val=$&low fall=last
  if trise > 0 & tfall > 0
    let edge = (trise gt edge) ? trise : edge
    let edge = (tfall gt edge) ? tfall : edge
  else
    let missing = missing + 1
    echo "no clean edge pair on $net"
  end
end
if missing = 0
  let edge_ns = edge*1e9
  echo "edge_ns = $&edge_ns"
end

* clk to clkc, awake, both edges
let clk_up = 0
let clk_down = 0
let clkc_down = 0
let clkc_up = 0
meas tran clk_up when v(clk)=$&half rise=20
meas tran clkc_down when v(clkc)=$&half fall=1 from=$&clk_up
meas tran clk_down when v(clk)=$&half fall=20
meas tran clkc_up when v(clkc)=$&half rise=1 from=$&clk_down
if clkc_down > clk_up & clkc_up > clk_down
  let delay_fall = clkc_down - clk_up
  let delay_rise = clkc_up - clk_down
  let delay_ns = 1e9*((delay_fall gt delay_rise) ? delay_fall : delay_rise)
  echo "delay_ns = $&delay_ns"
end

* awake current over two clocks, clamp released and the i integrator held apart
meas tran idrv avg i(vdrv) from=46.25u to=51.25u
meas tran icmp avg i(vcmp) from=46.25u to=51.25u
let idrv_ua = -idrv*1e6
let icmp_ua = -icmp*1e6
let itotal_ua = idrv_ua + icmp_ua
echo "idrv_ua = $&idrv_ua"
echo "icmp_ua = $&icmp_ua"
echo "itotal_ua = $&itotal_ua"

* power-down, clk running, after the start-up has settled
meas tran ipd avg i(vdrv) from=10u to=40u
let ipd_na = -ipd*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
