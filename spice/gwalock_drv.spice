* switch drivers, comparator clock and frame reset one-shot

.subckt gwalock_drv clk pdl clampl loil loql chopl upil dnil upql dnql rstl clkc pd pd_b clamp clamp_b
+ lo_i lo_i_b lo_q lo_q_b chop chop_b up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b vdd vss

* minimum nmos and 0.25u pmos everywhere, the least off and gate leakage at ff_hot for a 400 kHz clock
* power-down and clamp
xnpd1 pd_b pdl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xppd1 pd_b pdl vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnpd2 pd pd_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xppd2 pd pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnclamp1 clamp_b clampl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpclamp1 clamp_b clampl vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnclamp2 clamp clamp_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpclamp2 clamp clamp_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

* multiplier and chopper switches
xnlo_i1 lo_i_b loil vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xplo_i1 lo_i_b loil vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnlo_i2 lo_i lo_i_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xplo_i2 lo_i lo_i_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnlo_q1 lo_q_b loql vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xplo_q1 lo_q_b loql vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnlo_q2 lo_q lo_q_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xplo_q2 lo_q lo_q_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnchop1 chop_b chopl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpchop1 chop_b chopl vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnchop2 chop chop_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpchop2 chop chop_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

* step switches
xnup_i1 up_i_b upil vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpup_i1 up_i_b upil vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnup_i2 up_i up_i_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpup_i2 up_i up_i_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xndn_i1 dn_i_b dnil vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpdn_i1 dn_i_b dnil vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xndn_i2 dn_i dn_i_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpdn_i2 dn_i dn_i_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnup_q1 up_q_b upql vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpup_q1 up_q_b upql vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnup_q2 up_q up_q_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpup_q2 up_q up_q_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xndn_q1 dn_q_b dnql vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpdn_q1 dn_q_b dnql vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xndn_q2 dn_q dn_q_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpdn_q2 dn_q dn_q_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

* comparator clock, nor of clk and pd
* pd sits at the supply end of the pmos stack, so clk toggling in power-down draws no supply current
xpgate1 ck_mid pd vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xpgate2 ck_n clk ck_mid vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xngate1 ck_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xngate2 ck_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* four strongarm tails
xnck1 ck_b ck_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpck1 ck_b ck_n vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnck2 clkc ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpck2 clkc ck_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1

* reset one-shot, rppd and cap_cmim for a narrow spread over corners
xnrs1 rs_b rstl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xprs1 rs_b rstl vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnrs2 rs rs_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xprs2 rs rs_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xrd rs rs_rc vss rppd w=0.5e-6 l=232e-6 b=0
xcd rs_rc vss cap_cmim w=22e-6 l=22e-6
xnrs3 rs_late_b rs_rc vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xprs3 rs_late_b rs_rc vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
* nand of rs and the late complement
xpsh1 shot_b rs vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpsh2 shot_b rs_late_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnsh1 shot_b rs sh_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnsh2 sh_mid rs_late_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* rst is the one-shot or the clamp
xpor1 rst shot_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpor2 rst clamp_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnor1 rst shot_b or_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnor2 or_mid clamp_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

xnrst rst_b rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xprst rst_b rst vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

* wire loads
cw1 clkc vss 10f
cw2 ck_b vss 5f
cw3 lo_i vss 10f
cw4 lo_i_b vss 10f
cw5 lo_q vss 10f
cw6 lo_q_b vss 10f
cw7 chop vss 10f
cw8 chop_b vss 10f
cw9 rst vss 10f
cw10 rst_b vss 10f
cw11 rs_rc vss 5f
cw12 up_i vss 5f
cw13 up_i_b vss 5f
cw14 dn_i vss 5f
cw15 dn_i_b vss 5f
cw16 up_q vss 5f
cw17 up_q_b vss 5f
cw18 dn_q vss 5f
cw19 dn_q_b vss 5f
cw20 pd vss 10f
cw21 pd_b vss 10f
cw22 clamp vss 10f
cw23 clamp_b vss 10f
* series nodes of the clock gate and the one-shot
cw24 ck_mid vss 1f
cw25 sh_mid vss 1f

.ends gwalock_drv
