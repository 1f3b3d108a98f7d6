drv_pulse: reset one-shot width, clock delay and power-down current of the drivers
.include ../spice/gwalock_drv.spice
.include ../spice/gwalock_core.spice

.param tr=5n tclk=2.5u

* the drivers have their own supply so that ipd_na is theirs alone
vdrv vdrv 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* logic inputs, pd and clamp released at 40 and 45 us, one frame reset at 52.5 us
vck ck 0 pulse(0 {vdd} 0 {tr} {tr} {tclk/2-tr} {tclk})
rck ck clk 1k
vpd pds 0 pwl(0 {vdd} 40u {vdd} {40u+tr} 0)
rpd pds pdl 1k
vcl cls 0 pwl(0 {vdd} 45u {vdd} {45u+tr} 0)
rcl cls clampl 1k
vrs rss 0 pwl(0 0 52.5u 0 {52.5u+tr} {vdd} 55u {vdd} {55u+tr} 0)
rrs rss rstl 1k
vlo los 0 0
rloi los loil 1k
rloq los loql 1k
rch los chopl 1k
rui los upil 1k
rdi los dnil 1k
ruq los upql 1k
rdq los dnql 1k

xdrv clk pdl clampl loil loql chopl upil dnil upql dnql rstl clkc pd pd_b clamp clamp_b
+ lo_i lo_i_b lo_q lo_q_b chop chop_b up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b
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
xcore vref vtia ib_mi ib_mq vcm vstn vstp lo_i lo_i_b lo_q lo_q_b chop chop_b
+ up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b intp_i intn_i intp_q intn_q vdd vss
+ gwalock_core

* four strongarm clock inputs
cck clkc 0 40f

.option method=gear reltol=1e-4
.control
save vdd clk clkc rst i(vdrv)
tran 5n 60u 0 10n
let half = v(vdd)[0]/2

* one-shot at the frame reset, after the clamp is released
meas tran rst_rise when v(rst)=$&half rise=last
meas tran rst_fall when v(rst)=$&half fall=last
let rst_ns = (rst_fall - rst_rise)*1e9
if rst_rise lt 52u | rst_fall gt 53u
  let rst_ns = -1
end
echo "rst_ns = $&rst_ns"

* clk to clkc, awake, both edges
meas tran clk_up when v(clk)=$&half rise=20
meas tran clkc_down when v(clkc)=$&half fall=1 from=$&clk_up
meas tran clk_down when v(clk)=$&half fall=20
meas tran clkc_up when v(clkc)=$&half rise=1 from=$&clk_down
let delay_fall = clkc_down - clk_up
let delay_rise = clkc_up - clk_down
let delay_ns = 1e9*((delay_fall gt delay_rise) ? delay_fall : delay_rise)
echo "delay_ns = $&delay_ns"

* power-down, clk running, after the start-up has settled
meas tran ipd avg i(vdrv) from=10u to=40u
let ipd_na = -ipd*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
