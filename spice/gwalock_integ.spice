* integrator with output chopper, reset and charge steps

.subckt gwalock_integ inp inn chop chop_b up up_b dn dn_b rst rst_b vstn vstp vcm intp intn vdd vss

* output chopper, pmos because the nodes sit at 0.62 to 0.82 V
* chop = 0 passes inp to intp
xka intp chop inp vdd sg13_lv_pmos w=1u l=0.5u ng=1
xkb intn chop inn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xkc intp chop_b inn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xkd intn chop_b inp vdd sg13_lv_pmos w=1u l=0.5u ng=1

* integrating capacitors, 3 pF each
xcp intp vss cap_cmim w=44.7e-6 l=44.7e-6
xcn intn vss cap_cmim w=44.7e-6 l=44.7e-6

* differential reset; at ss_cold the nodes sit near 0.56 V, where a 0.5u/1u pair needs 120 ns
* to settle, so it is sized to clear 150 mV to under 1 mV within the 86 ns one-shot
xrn intp rst intn vss sg13_lv_nmos w=3u l=0.13u ng=1
xrp intp rst_b intn vdd sg13_lv_pmos w=8u l=0.13u ng=1

* step sources, copies of the bias block's 80 nA diodes
xsn nsn vstn vss vss sg13_lv_nmos w=2u l=8u ng=1
xsp nsp vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* up moves charge from intp to intn, dn the reverse
xun intp up_b nsn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xup nsp up_b intn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xdn intn dn_b nsn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xdp nsp dn_b intp vdd sg13_lv_pmos w=1u l=0.5u ng=1

* idle: the sink and the source both rest at vcm, so neither saturates off, and a step that starts
* from rest moves the same charge as one that follows another. Resting at the rails put the nodes'
* charge onto the integrator at the start of every run of steps, about 6 % of a step on the drawn core.
* rst opens the sink's path for the 86 ns frame reset, with no step pending
* in power-down up and dn are high, which opens both paths
xir vcm rst ni0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xin1 ni0 up ni1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xin2 ni1 dn nsn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xip1 nsp up ni2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xip2 ni2 dn vcm vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

.ends gwalock_integ
