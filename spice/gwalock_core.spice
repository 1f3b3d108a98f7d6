* matched multiplier and integrator core of the i and q paths
* each multiplier's cmfb diode (cmo) and load gates (pg) are separate ports, joined by the level above,
* so that the cmfb loop can be broken on the extracted netlist

.include gwalock_mult.spice
.include gwalock_integ.spice

.subckt gwalock_core vref vtia ib_mi ib_mq vcm cmo_i pg_i cmo_q pg_q vstn vstp lo_i lo_i_b lo_q lo_q_b
+ chop chop_b up_i up_i_b dn_i dn_i_b up_q up_q_b dn_q dn_q_b rst rst_b intp_i intn_i intp_q intn_q vdd vss

* i path
xmi vref vtia lo_i lo_i_b ib_mi vcm cmo_i pg_i outp_i outn_i vdd vss gwalock_mult
xii outp_i outn_i chop chop_b up_i up_i_b dn_i dn_i_b rst rst_b vstn vstp vcm intp_i intn_i vdd vss
+ gwalock_integ

* q path
xmq vref vtia lo_q lo_q_b ib_mq vcm cmo_q pg_q outp_q outn_q vdd vss gwalock_mult
xiq outp_q outn_q chop chop_b up_q up_q_b dn_q dn_q_b rst rst_b vstn vstp vcm intp_q intn_q vdd vss
+ gwalock_integ

.ends gwalock_core
