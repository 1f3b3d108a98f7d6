* two-stage ota: folded cascode with pmos input pair, miller-compensated pmos output

.subckt gwalock_ota inp inn out ib clamp clamp_b vdd vss

* pmos bias diode, 1 uA from ib as two 0.5 uA units
xpd ib ib vdd vdd sg13_lv_pmos w=4u l=8u ng=2

* tail, six units
xpt tail ib vdd vdd sg13_lv_pmos w=12u l=8u ng=6

* input pair in its own n-well
* 10 um fingers keep vsg near 0.36 V at ss_cold, which leaves the tail 0.1 V
* 200 um2 each gives 0.22 mV sigma on the pair and holds 1/f noise at 10 kHz
xpa fr inp tail tail sg13_lv_pmos w=200u l=1u ng=20
xpb fl inn tail tail sg13_lv_pmos w=200u l=1u ng=20

* folding sinks, self-biased from the left branch
* strong inversion keeps their gm near 0.3 of the pair's, so their 1 mV vt mismatch
* adds 0.27 mV sigma at the input, and more area would pull the mirror pole under 5 MHz
xna fl vl vss vss sg13_lv_nmos w=2u l=16u ng=1
xnb fr vl vss vss sg13_lv_nmos w=2u l=16u ng=1

* nmos cascodes
xca vl vcn fl vss sg13_lv_nmos w=4u l=1u ng=1
xcb o1 vcn fr vss sg13_lv_nmos w=4u l=1u ng=1

* top sources, one unit each
xta vl ib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xtb o1 ib vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* cascode and output sink bias: one unit into two stacked diodes
* the folding nodes sit at vbn, between the sinks' vdsat and the left cascode's limit
xpc vcn ib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xdc vcn vcn vbn vss sg13_lv_nmos w=4u l=1u ng=1
xdn vbn vbn vss vss sg13_lv_nmos w=1u l=8u ng=1

* output stage, 4 uA, with l=1u for a power-down leakage near 1 nA at ff_hot
* the header stacks a second off device on it in power-down, which takes that to about 0.3 nA
xph so clamp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xpo out o1 so vdd sg13_lv_pmos w=20u l=1u ng=4
xno out vbn sn vss sg13_lv_nmos w=8u l=8u ng=8
* the foot does the same for the sink, whose drain vclamp holds at 0.6 V in power-down, where
* the long sink alone leaks 12.7 nA at ff_hot
* short for the halo's low leakage, 1.3 to 1.6 mV across it at 4 uA
xnf sn clamp_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* miller compensation, 0.7 pF for 9 to 10 MHz
* the 50 kohm nulling resistor puts a lead zero near 5 MHz for the calibration resistor load
xrz o1 cz vss rhigh w=0.5e-6 l=17.5e-6 b=0
xcc cz out cap_cmim w=21.6e-6 l=21.6e-6

* power-down: pmos gates to vdd, nmos gates to vss
* small gates, since clamp and clamp_b stay at the rails in power-down and a 1u/0.5u nmos
* draws 2.3 nA of gate leakage there at ff_hot
xsa ib clamp_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xsb o1 clamp_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xsc vl clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xsd vcn clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xse vbn clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wire loads
cw1 fl vss 10f
cw2 fr vss 10f
cw3 o1 vss 10f
cw4 out vss 20f
cw5 ib vss 10f
cw6 so vss 5f
cw7 sn vss 2f

.ends gwalock_ota
