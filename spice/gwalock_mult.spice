* degenerated subthreshold gilbert multiplier with cmfb
* inp = vref, inn = vtia; lo = 0 steers the inn device to outp
* cmo is the cmfb diode, pg the load gates; the core ties them together

.subckt gwalock_mult inp inn lo lo_b ib vcm cmo pg outp outn vdd vss

* bias from ib (0.2 uA sunk by the bias block)
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xpm nb ib vdd vdd sg13_lv_pmos w=2.5u l=8u ng=1
* nb diode carries 0.25 uA
xnb nb nb vss vss sg13_lv_nmos w=2u l=8u ng=1

* split tails, 0.25 uA each, long for matching
xta sa nb vss vss sg13_lv_nmos w=2u l=8u ng=1
xtb sb nb vss vss sg13_lv_nmos w=2u l=8u ng=1

* input pair: narrow to lift vgs, so the drains keep 4kT/q at ff_hot
xma da inp sa vss sg13_lv_nmos w=2u l=4u ng=1
xmb db inn sb vss sg13_lv_nmos w=2u l=4u ng=1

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

* pmos loads, 5x the cmfb diode
xla outp pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xlb outn pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* cmfb: two pairs against vcm, diode in the vcm branch
* tails 0.05 uA each, so the diode's 0.05 uA sets 0.25 uA in each 5x load
xtc1 sc1 nb vss vss sg13_lv_nmos w=0.4u l=8u ng=1
xtc2 sc2 nb vss vss sg13_lv_nmos w=0.4u l=8u ng=1
xc1 vdd outp sc1 vss sg13_lv_nmos w=1u l=2u ng=1
xc2 cmo vcm sc1 vss sg13_lv_nmos w=1u l=2u ng=1
xc3 vdd outn sc2 vss sg13_lv_nmos w=1u l=2u ng=1
xc4 cmo vcm sc2 vss sg13_lv_nmos w=1u l=2u ng=1
xpd cmo cmo vdd vdd sg13_lv_pmos w=0.4u l=8u ng=1

* wire loads
cw1 outp vss 5f
cw2 outn vss 5f
cw3 inn vss 10f

.ends gwalock_mult
