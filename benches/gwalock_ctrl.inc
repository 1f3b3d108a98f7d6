* gwalock_ctrl through d_cosim and icarus, for benches only

.subckt gwalock_ctrl_cosim clk rst_n pd ref_i ref_q hi_i lo_i_cmp hi_q lo_q_cmp
+ pdl clampl loil loql chopl upil dnil upql dnql rstl ready valid
+ ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss

* inputs at half the supply
ain [%vd(clk vss) %vd(rst_n vss) %vd(pd vss) %vd(ref_i vss) %vd(ref_q vss)
+ %vd(hi_i vss) %vd(lo_i_cmp vss) %vd(hi_q vss) %vd(lo_q_cmp vss)]
+ [dclk drst_n dpd dref_i dref_q dhi_i dlo_i dhi_q dlo_q] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* first node of each list is the msb, the outputs are {dout, dout_q} of gwalock_ctrl_bench
actl [dclk drst_n dpd dref_i dref_q dhi_i dlo_i dhi_q dlo_q]
+ [dpdl dclampl dloil dloql dchopl dupil ddnil dupql ddnql drstl dready dvalid
+ dci8 dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dcq8 dcq7 dcq6 dcq5 dcq4 dcq3 dcq2 dcq1 dcq0] ctrl_vvp
* outputs 10 ns after the clock, about a register and buffer at the slow corner
* with the 1 ns default the channel run at tt stopped at a clock edge with 'timestep too small'
.model ctrl_vvp d_cosim simulation="ivlng" delay=10n sim_args=["$ROOT/build/rtl/gwalock_ctrl.vvp"]

* outputs at the corner's supply
aout [dpdl dclampl dloil dloql dchopl dupil ddnil dupql ddnql drstl dready dvalid
+ dci0 dci1 dci2 dci3 dci4 dci5 dci6 dci7 dci8 dcq0 dcq1 dcq2 dcq3 dcq4 dcq5 dcq6 dcq7 dcq8]
+ [opdl oclampl oloil oloql ochopl oupil odnil oupql odnql orstl oready ovalid
+ oci0 oci1 oci2 oci3 oci4 oci5 oci6 oci7 oci8 ocq0 ocq1 ocq2 ocq3 ocq4 ocq5 ocq6 ocq7 ocq8] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* source resistance of every output
rpdl opdl pdl 1k
rclampl oclampl clampl 1k
rloil oloil loil 1k
rloql oloql loql 1k
rchopl ochopl chopl 1k
rupil oupil upil 1k
rdnil odnil dnil 1k
rupql oupql upql 1k
rdnql odnql dnql 1k
rrstl orstl rstl 1k
rready oready ready 1k
rvalid ovalid valid 1k
rci0 oci0 ci0 1k
rci1 oci1 ci1 1k
rci2 oci2 ci2 1k
rci3 oci3 ci3 1k
rci4 oci4 ci4 1k
rci5 oci5 ci5 1k
rci6 oci6 ci6 1k
rci7 oci7 ci7 1k
rci8 oci8 ci8 1k
rcq0 ocq0 cq0 1k
rcq1 ocq1 cq1 1k
rcq2 ocq2 cq2 1k
rcq3 ocq3 cq3 1k
rcq4 ocq4 cq4 1k
rcq5 ocq5 cq5 1k
rcq6 ocq6 cq6 1k
rcq7 ocq7 cq7 1k
rcq8 ocq8 cq8 1k

.ends gwalock_ctrl_cosim
