* degenerated subthreshold gilbert multiplier with cmfb
* inp = vref, inn = vtia; lo = 0 steers the inn device to outp
* cmo is the cmfb diode, pg the load gates; the analog top ties them together

.subckt gwalock_mult inp inn lo lo_b ib vcm cmo pg outp outn vdd vss

* bias from ib (0.2 uA sunk by the bias block)
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xpm nb ib vdd vdd sg13_lv_pmos w=2.5u l=8u ng=1
* nb diode carries 0.25 uA. Every mirror here is built of 2u/8u units, because 0.4u devices
* did not scale to the 2u ones and set the outputs 42 mV below vcm at ss_cold
xnb nb nb foot vss sg13_lv_nmos w=10u l=8u ng=5

* common foot of the mirror, opened in power-down where the bias drops vcm to vss
* at ff_hot the long mirror devices leak several nA with vgs = 0. The 2 to 5 mV across the foot
* is common to the diode and every tail, so their ratios hold. Short for the halo's low leakage.
xft foot vcm vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* split tails, 0.25 uA each, long for matching
xta sa nb foot vss sg13_lv_nmos w=10u l=8u ng=5
xtb sb nb foot vss sg13_lv_nmos w=10u l=8u ng=5

* input pair, narrow to lift vgs so the cascode drains keep 4kT/q at ff_hot
xma ca inp sa vss sg13_lv_nmos w=2u l=4u ng=1
xmb cb inn sb vss sg13_lv_nmos w=2u l=4u ng=1

* self-cascode on the pair's gates, 16x its w/l, so the top device saturates and the pair below
* it sits near 3.5 kT/q, under its vdsat by design. The nmos pair alone reaches only gm/gds near 36,
* which held the integrators for 65 us, and ss_cold leaves no room for a separately biased cascode.
xca da inp ca vss sg13_lv_nmos w=8u l=1u ng=1
xcb db inn cb vss sg13_lv_nmos w=8u l=1u ng=1

* degeneration 0.71 Mohm, plus the pair's 2/gm of 0.68 Mohm for 1.39 Mohm
xra sa ra1 vss rhigh w=0.5e-6 l=65e-6 b=0
xrb ra1 ra2 vss rhigh w=0.5e-6 l=65e-6 b=0
xrc ra2 ra3 vss rhigh w=0.5e-6 l=65e-6 b=0
xrd ra3 sb vss rhigh w=0.5e-6 l=65e-6 b=0

* commutating quad
xqa outp lo_b db vss sg13_lv_nmos w=1u l=0.5u ng=1
xqb outn lo_b da vss sg13_lv_nmos w=1u l=0.5u ng=1
xqc outp lo da vss sg13_lv_nmos w=1u l=0.5u ng=1
xqd outn lo db vss sg13_lv_nmos w=1u l=0.5u ng=1

* pmos loads, one unit each, the size of the cmfb diode
* five-unit loads put 1.1 pF on pg, whose pole at the diode's 0.05 uA fell near the cmfb loop's
* 160 kHz crossing and left 46 deg of margin at ff_hot. At ratio 1 the diode carries the loads' current.
xla outp pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xlb outn pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* cmfb: two pairs against vcm, diode in the vcm branch
* tails five units each, 0.25 uA, so the diode carries the 0.25 uA of each load
xtc1 sc1 nb foot vss sg13_lv_nmos w=10u l=8u ng=5
xtc2 sc2 nb foot vss sg13_lv_nmos w=10u l=8u ng=5
xc1 vdd outp sc1 vss sg13_lv_nmos w=1u l=2u ng=1
xc2 cmo vcm sc1 vss sg13_lv_nmos w=1u l=2u ng=1
xc3 vdd outn sc2 vss sg13_lv_nmos w=1u l=2u ng=1
xc4 cmo vcm sc2 vss sg13_lv_nmos w=1u l=2u ng=1
xpd cmo cmo vdd vdd sg13_lv_pmos w=2u l=8u ng=1

.ends gwalock_mult
