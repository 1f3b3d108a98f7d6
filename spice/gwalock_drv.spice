* switch drivers, comparator clock and frame reset one-shot

.subckt gwalock_drv clk pdl clampl loil loql chopl upil dnil upql dnql rstl clkc pd pd_b clamp clamp_b
+ lo_i lo_i_b lo_q lo_q_b chop chop_b up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b hold hold_b vdd vss

* minimum nmos and 0.25u pmos, the least off and gate leakage at ff_hot for a 400 kHz clock
* a stage whose output is high in power-down has two stacked nmos, one whose output is low a 0.5u pmos
* where its rising edge is not timed, since a single off device leaks about 0.3 nA there at ff_hot

* power-down and clamp
xnpd1 pd_b pdl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xppd1 pd_b pdl vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xnpd2 pd pd_b npd vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnpd3 npd pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xppd2 pd pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnclamp1 clamp_b clampl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpclamp1 clamp_b clampl vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xnclamp2 clamp clamp_b nclamp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnclamp3 nclamp clamp_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpclamp2 clamp clamp_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

* multiplier and chopper switches, held in power-down so that lo and chop stop toggling
* the quad opens (lo = lo_b = 0) and the chopper passes inp to intp (chop = 0, chop_b = 1)
* nor gates take pd on a 1u pmos at the supply end and nand gates pd_b at the ground end, so an input
* toggling in power-down draws no supply current
xploib1 nloib pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xploib2 lo_i_b loil nloib vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xnloib1 lo_i_b loil vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnloib2 lo_i_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xploi1 nloi pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xploi2 lo_i lo_i_b nloi vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xnloi1 lo_i lo_i_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnloi2 lo_i pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xploqb1 nloqb pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xploqb2 lo_q_b loql nloqb vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xnloqb1 lo_q_b loql vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnloqb2 lo_q_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xploq1 nloq pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xploq2 lo_q lo_q_b nloq vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xnloq1 lo_q lo_q_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnloq2 lo_q pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpchopb1 chop_b chopl vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpchopb2 chop_b pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnchopb1 chop_b chopl nchopb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnchopb2 nchopb pd_b nchopb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnchopb3 nchopb2 pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpchop1 nchop pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xpchop2 chop chop_b nchop vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xnchop1 chop chop_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnchop2 chop pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* step switches, all closed in power-down (up = dn = 1, up_b = dn_b = 0)
* the integrator nodes are held at vss then, so the step sink sees no drain voltage, and
* up = dn = 1 opens the integrator's idle paths of the sink and the source
xpupib1 nupib pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xpupib2 up_i_b upil nupib vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xnupib1 up_i_b upil vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnupib2 up_i_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpupi1 up_i up_i_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpupi2 up_i pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnupi1 up_i up_i_b nupi vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnupi2 nupi pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdnib1 ndnib pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xpdnib2 dn_i_b dnil ndnib vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xndnib1 dn_i_b dnil vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xndnib2 dn_i_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpdni1 dn_i dn_i_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpdni2 dn_i pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xndni1 dn_i dn_i_b ndni vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xndni2 ndni pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpupqb1 nupqb pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xpupqb2 up_q_b upql nupqb vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xnupqb1 up_q_b upql vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnupqb2 up_q_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpupq1 up_q up_q_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpupq2 up_q pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnupq1 up_q up_q_b nupq vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnupq2 nupq pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdnqb1 ndnqb pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xpdnqb2 dn_q_b dnql ndnqb vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xndnqb1 dn_q_b dnql vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xndnqb2 dn_q_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpdnq1 dn_q dn_q_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpdnq2 dn_q pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xndnq1 dn_q dn_q_b ndnq vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xndnq2 ndnq pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* comparator clock, nor of clk and pd
* pd sits at the supply end of the pmos stack, so clk toggling in power-down draws no supply current
xpgate1 ck_mid pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xpgate2 ck_n clk ck_mid vdd sg13_lv_pmos w=0.6u l=0.25u ng=1
xngate1 ck_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xngate2 ck_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* four strongarm tails
xnck1 ck_b ck_n nck vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnck3 nck ck_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpck1 ck_b ck_n vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnck2 clkc ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpck2 clkc ck_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1

* reset one-shot, rppd and cap_cmim for a narrow spread over corners
xnrs1 rs_b rstl nrs1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnrs4 nrs1 rstl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xprs1 rs_b rstl vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnrs2 rs rs_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xprs2 rs rs_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xrd rs rs_rc vss rppd w=0.5e-6 l=232e-6 b=0
xcd rs_rc vss cap_cmim w=22e-6 l=22e-6
xnrs3 rs_late_b rs_rc nrs3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnrs5 nrs3 rs_rc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xprs3 rs_late_b rs_rc vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
* nand of rs and the late complement
xpsh1 shot_b rs vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpsh2 shot_b rs_late_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnsh1 shot_b rs sh_top vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnsh3 sh_top rs sh_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnsh2 sh_mid rs_late_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* rst is the one-shot or the clamp while awake, and low in power-down, where it would put
* its gate leakage on the reset switches over integrator nodes held at vss
xphold hold_b clamp vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xphold2 hold_b pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xnhold hold_b clamp nhold vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnhold2 nhold pd_b nhold2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnhold3 nhold2 pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpor1 rst shot_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
xpor2 rst hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xnor1 rst shot_b or_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnor2 or_mid hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* hold, high between the pd release and the clamp release
xnhd hold hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xphd hold hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1

xnrst rst_b rst nrst vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnrst2 nrst rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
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
cw50 hold vss 5f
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
* series nodes of the gates and stacks
cw24 ck_mid vss 1f
cw25 sh_mid vss 1f
cw26 npd vss 1f
cw27 nclamp vss 1f
cw28 nck vss 1f
cw29 nrs1 vss 1f
cw30 nrs3 vss 1f
cw31 sh_top vss 1f
cw32 nhold vss 1f
cw33 nloib vss 1f
cw34 nloi vss 1f
cw35 nloqb vss 1f
cw36 nloq vss 1f
cw37 nchopb vss 1f
cw38 nchop vss 1f
cw39 nupib vss 1f
cw40 nupi vss 1f
cw41 ndnib vss 1f
cw42 ndni vss 1f
cw43 nupqb vss 1f
cw44 nupq vss 1f
cw45 ndnqb vss 1f
cw46 ndnq vss 1f
cw47 nrst vss 1f
cw48 nchopb2 vss 1f
cw49 nhold2 vss 1f

.ends gwalock_drv
