* strongarm comparator with threshold pair and nand sr latch

.subckt gwalock_cmp inp inn thp thn clk q qb vdd vss

* split tails, long to slow the decision
* each pair owns its tail: a shared tail would steer current to the pair with the higher
* common mode, and the threshold lines' kick differs from the integrators'
* a short foot under each, since a long nmos with its gate at vss leaks about 1 nA at ff_hot
xti taili clk fti vss sg13_lv_nmos w=0.3u l=8u ng=1
xfi fti clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtt tailt clk ftt vss sg13_lv_nmos w=0.3u l=8u ng=1
xft ftt clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* input and threshold pairs, identical so the trip is exactly thp-thn
* 6 um2 each holds the offset of all four near 3 mV sigma
* thn sits beside inp and thp beside inn, so outn falls first when inp-inn > thp-thn
xi1 di1 inp taili vss sg13_lv_nmos w=6u l=1u ng=1
xi2 di2 inn taili vss sg13_lv_nmos w=6u l=1u ng=1
xh1 di1 thn tailt vss sg13_lv_nmos w=6u l=1u ng=1
xh2 di2 thp tailt vss sg13_lv_nmos w=6u l=1u ng=1

* cross-coupled latch
xn1 outn outp di1 vss sg13_lv_nmos w=2u l=0.3u ng=1
xn2 outp outn di2 vss sg13_lv_nmos w=2u l=0.3u ng=1
xp1 outn outp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1
xp2 outp outn vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1

* precharge
xr1 outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr2 outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr3 di1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr4 di2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters, switching low so the common fall at the start of a decision passes unseen
* they also keep the latch's state-dependent miller load off outp and outn
* 0.5u nmos, whose gates hold vdd through power-down and leak 0.14 nA each at ff_hot
xsn1 setn outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsn2 setn outn vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsp1 setp outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsp2 setp outp vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* nor sr latch, q set by outn falling
* in power-down one pmos and two nmos of the latch stand off across the supply, so the pmos is
* long and each nmos is a stack of two
xa1 na qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xa2 q setp na vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xa3 q setp sa3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xa5 sa3 setp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xa4 q qb sa4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xa6 sa4 qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xb1 nb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xb2 qb setn nb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xb3 qb setn sb3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xb5 sb3 setn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xb4 qb q sb4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xb6 sb4 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wire loads
cw1 outp vss 5f
cw2 outn vss 5f
cw5 setp vss 2f
cw6 setn vss 2f
cw3 q vss 5f
cw4 qb vss 5f
* diffusion and wire on the internal nodes
cw7 taili vss 1f
cw8 tailt vss 1f
cw9 di1 vss 1f
cw10 di2 vss 1f
cw11 na vss 1f
cw12 nb vss 1f
cw13 sa3 vss 1f
cw14 sa4 vss 1f
cw15 sb3 vss 1f
cw16 sb4 vss 1f
cw17 fti vss 1f
cw18 ftt vss 1f

.ends gwalock_cmp
