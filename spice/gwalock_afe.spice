* analog top of the channel

.include gwalock_tia.spice
.include gwalock_core.spice
.include gwalock_cmp.spice
.include gwalock_bias.spice
.include gwalock_drv.spice

.subckt gwalock_afe elec vref vclamp istep clk pdl clampl loil loql chopl upil dnil upql dnql rstl
+ hi_i lo_i_cmp hi_q lo_q_cmp vtia vdd vss

* bias and references
xbias pd pd_b istep ib_tia ib_mi ib_mq vstn vstp vcm vthp vthn vdd vss gwalock_bias

* switch drivers
xdrv clk pdl clampl loil loql chopl upil dnil upql dnql rstl clkc pd pd_b clamp clamp_b
+ lo_i lo_i_b lo_q lo_q_b chop chop_b up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b
+ hold hold_b vdd vss gwalock_drv

* transimpedance stage, output joined to the feedback network
xtia elec vref vclamp vtia vtia ib_tia pd pd_b clamp clamp_b hold hold_b vdd vss gwalock_tia

* multipliers and integrators, each cmfb diode joined to its load gates
xcore vref vtia ib_mi ib_mq vcm pg_i pg_i pg_q pg_q vstn vstp lo_i lo_i_b lo_q lo_q_b chop chop_b
+ up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b intp_i intn_i intp_q intn_q vdd vss
+ gwalock_core

* power-down holds of the core: load gates to vdd, so the multiplier loads and their cmfb diodes are off,
* and integrator nodes to vss, so the closed step switches leave the sinks no drain voltage and the
* cmfb followers and comparator pairs see their gates low; two stacked devices on each integrator node
* for the leakage while awake
xpgi pg_i pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xpgq pg_q pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xdip1 intp_i pd nip_i vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdip2 nip_i pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdin1 intn_i pd nin_i vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdin2 nin_i pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdqp1 intp_q pd nip_q vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdqp2 nip_q pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdqn1 intn_q pd nin_q vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdqn2 nin_q pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wake-up precharge to vclamp between the pd release and the clamp release
* from vss the loads alone leave the integrators about 90 mV low at ready at ss_cold
* rst shorts each pair in that phase, so one transmission gate a path serves both sides
* the nmos half is a stack of two, because in power-down it stands off vclamp over a node at vss,
* where a single 1u device leaks 0.63 nA at ff_hot and the stack 0.1 nA
xwin1 intp_i hold nwi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwin2 nwi hold vclamp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwip intp_i hold_b vclamp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwqn1 intp_q hold nwq vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwqn2 nwq hold vclamp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwqp intp_q hold_b vclamp vdd sg13_lv_pmos w=1u l=0.13u ng=1

* threshold comparators, the lower ones with swapped inputs
xchi intp_i intn_i vthp vthn clkc hi_i hib_i vdd vss gwalock_cmp
xcli intn_i intp_i vthp vthn clkc lo_i_cmp lob_i vdd vss gwalock_cmp
xchq intp_q intn_q vthp vthn clkc hi_q hib_q vdd vss gwalock_cmp
xclq intn_q intp_q vthp vthn clkc lo_q_cmp lob_q vdd vss gwalock_cmp

* wire loads
cw1 vthp vss 20f
cw2 vthn vss 20f
cw3 clkc vss 20f
cw4 vcm vss 10f
cw5 nip_i vss 1f
cw6 nin_i vss 1f
cw7 nip_q vss 1f
cw8 nin_q vss 1f
cw9 nwi vss 1f
cw10 nwq vss 1f

.ends gwalock_afe
