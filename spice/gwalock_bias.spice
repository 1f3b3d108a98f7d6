* beta multiplier bias with start-up, power-down and references

.subckt gwalock_bias pd pd_b istep ib_tia ib_mi ib_mq vstn vstp vcm vthp vthn vdd vss

* core pmos mirror, 0.2 uA a side
xpa nb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xpb pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* core nmos, one unit against eight in weak inversion
* pd switches are minimum length: the halo makes them leak far less than long devices
* the eight sit behind one, since off they leak 60 nA at ff_hot
* that switch is a stack of two, because pb rests at vdd in power-down
xfs pb pd_b nfs vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xfs2 nfs pd_b nd vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xna nb nb vss vss sg13_lv_nmos w=4u l=4u ng=1
xnb1 nd nb ns vss sg13_lv_nmos w=4u l=4u ng=1
xnb2 nd nb ns vss sg13_lv_nmos w=4u l=4u ng=1
xnb3 nd nb ns vss sg13_lv_nmos w=4u l=4u ng=1
xnb4 nd nb ns vss sg13_lv_nmos w=4u l=4u ng=1
xnb5 nd nb ns vss sg13_lv_nmos w=4u l=4u ng=1
xnb6 nd nb ns vss sg13_lv_nmos w=4u l=4u ng=1
xnb7 nd nb ns vss sg13_lv_nmos w=4u l=4u ng=1
xnb8 nd nb ns vss sg13_lv_nmos w=4u l=4u ng=1

* rppd degeneration, 375 kohm
* rppd rather than rhigh: n kT/q over rppd moves less over the corners than over rhigh
xrs1 ns rs1 vss rppd w=0.5e-6 l=90e-6 b=0
xrs2 rs1 rs2 vss rppd w=0.5e-6 l=90e-6 b=0
xrs3 rs2 rs3 vss rppd w=0.5e-6 l=90e-6 b=0
xrs4 rs3 rs4 vss rppd w=0.5e-6 l=90e-6 b=0
xrs5 rs4 rs5 vss rppd w=0.5e-6 l=90e-6 b=0
xrs6 rs5 rs6 vss rppd w=0.5e-6 l=90e-6 b=0
xrs7 rs6 rs7 vss rppd w=0.5e-6 l=90e-6 b=0
xrs8 rs7 vss vss rppd w=0.5e-6 l=90e-6 b=0

* start-up: started rises once the pmos side conducts and turns the injector off
* the sense sink is 1/32 of a unit, so injection can never hold started low
xsp started pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xsn started nb vss vss sg13_lv_nmos w=0.5u l=16u ng=1
xia ninj pd vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xib nb started ninj vdd sg13_lv_pmos w=0.5u l=1u ng=1

* power-down clamps
xdn nb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xdp pb pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xds started pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* output mirror, long and narrow so the sinks keep their ratio at 0.7 V drains
xpm nm pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xnm nm nm vss vss sg13_lv_nmos w=0.5u l=16u ng=1
xdm nm pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* multiplier bias pins to vdd in power-down, where their sinks are open, so the core's mirrors stay off
xui ib_mi pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xuq ib_mq pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* output sinks, 0.2 uA a unit, each pin behind two pd switches to stack the leakage, since the
* pins rest at vdd in power-down
xwt ib_tia pd_b wt vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwt2 wt pd_b ot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwi ib_mi pd_b wi vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwi2 wi pd_b oi vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwq ib_mq pd_b wq vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwq2 wq pd_b oq vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xot1 ot nm vss vss sg13_lv_nmos w=0.5u l=16u ng=1
xot2 ot nm vss vss sg13_lv_nmos w=0.5u l=16u ng=1
xot3 ot nm vss vss sg13_lv_nmos w=0.5u l=16u ng=1
xot4 ot nm vss vss sg13_lv_nmos w=0.5u l=16u ng=1
xot5 ot nm vss vss sg13_lv_nmos w=0.5u l=16u ng=1
xoi oi nm vss vss sg13_lv_nmos w=0.5u l=16u ng=1
xoq oq nm vss vss sg13_lv_nmos w=0.5u l=16u ng=1

* istep diode behind two stacked pd switches, the pin rests near vdd when open
xis1 istep pd_b nis vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xis2 nis pd_b vstn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xid vstn vstn vss vss sg13_lv_nmos w=2u l=8u ng=1
xiz vstn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* pmos step reference, a copy of istep
xcn vstp vstn ncs vss sg13_lv_nmos w=2u l=8u ng=1
xcs ncs pd_b ncs2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xcs2 ncs2 pd_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xcp vstp vstp vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xcz vstp pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* reference string, 0.85 Mohm: vthn at 0.568, vcm at 0.6, vthp at 0.632 of vdd
* with the 1.5 pF holds it gives a 0.6 us time constant at tt and 0.9 us at ss_cold, so the
* lines settle within 5 us of the pd release. Lengths are trimmed to the model's ratios.
* pmos header, since an off nmos leaks tens of nA at ff_hot
xrh rtop pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xrt1 rtop rt1 vss rhigh w=0.5e-6 l=23.7e-6 b=0
xrt2 rt1 rt2 vss rhigh w=0.5e-6 l=23.7e-6 b=0
xrt3 rt2 rt3 vss rhigh w=0.5e-6 l=23.7e-6 b=0
xrt4 rt3 vthp vss rhigh w=0.5e-6 l=23.7e-6 b=0
xrp vthp vcm vss rhigh w=0.5e-6 l=8.35e-6 b=0
xrn vcm vthn vss rhigh w=0.5e-6 l=8.35e-6 b=0
xrb1 vthn rb1 vss rhigh w=0.5e-6 l=24.7e-6 b=0
xrb2 rb1 rb2 vss rhigh w=0.5e-6 l=24.7e-6 b=0
xrb3 rb2 rb3 vss rhigh w=0.5e-6 l=24.7e-6 b=0
xrb4 rb3 rb4 vss rhigh w=0.5e-6 l=24.7e-6 b=0
xrb5 rb4 rb5 vss rhigh w=0.5e-6 l=24.7e-6 b=0
xrb6 rb5 vss vss rhigh w=0.5e-6 l=24.7e-6 b=0

* threshold hold, 1.5 pF a line
* four comparators draw gate charge from each line as they evaluate. The string restores the
* lines between decisions and the integrator nodes are restored far slower, so the comparators
* trip about 3.5 mV inside vthp - vthn at tt.
xhp vthp vss cap_cmim w=31.6e-6 l=31.6e-6
xhn vthn vss cap_cmim w=31.6e-6 l=31.6e-6

* wire loads
cw1 nb vss 10f
cw2 pb vss 10f
cw9 nm vss 5f
cw3 started vss 2f
cw4 vstn vss 10f
cw5 vstp vss 5f
cw6 vcm vss 10f
cw7 vthp vss 10f
cw8 vthn vss 10f
* series nodes of the start-up, the step switches and the output pd switches
cw10 ninj vss 1f
cw11 ncs vss 1f
cw12 nis vss 1f
cw13 ot vss 1f
cw14 oi vss 1f
cw15 oq vss 1f
cw16 nfs vss 1f
cw17 ncs2 vss 1f
cw18 wt vss 1f
cw19 wi vss 1f
cw20 wq vss 1f

.ends gwalock_bias
