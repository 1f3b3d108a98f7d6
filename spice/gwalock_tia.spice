* transimpedance stage: ota, rf || cf feedback, power-down clamp

.include gwalock_ota.spice

.subckt gwalock_tia elec vref vclamp vo vfb ib pd pd_b clamp clamp_b hold hold_b vdd vss

* the ota wakes with the bias, ahead of the clamp release
xota vref elec vo ib pd pd_b vdd vss gwalock_ota

* rf 1 Mohm rhigh in eight segments, 306 um in all
* the kit's rhigh model reads 11 % above 1360 ohm/sq at this width, so the length is cut to match
xr1 vfb r1 vss rhigh w=0.5e-6 l=38.3e-6 b=0
xr2 r1 r2 vss rhigh w=0.5e-6 l=38.3e-6 b=0
xr3 r2 r3 vss rhigh w=0.5e-6 l=38.3e-6 b=0
xr4 r3 r4 vss rhigh w=0.5e-6 l=38.3e-6 b=0
xr5 r4 r5 vss rhigh w=0.5e-6 l=38.3e-6 b=0
xr6 r5 r6 vss rhigh w=0.5e-6 l=38.3e-6 b=0
xr7 r6 r7 vss rhigh w=0.5e-6 l=38.3e-6 b=0
xr8 r7 elec vss rhigh w=0.5e-6 l=38.3e-6 b=0

* cf 1 pF, top plate on the summing node
xcf elec vfb cap_cmim w=25.8e-6 l=25.8e-6

* clamp to vclamp in power-down, with vo joined to vfb in gwalock_afe
* elec stays clamped until the clamp release, vfb only until the bias release
xcen elec clamp vclamp vss sg13_lv_nmos w=1u l=0.13u ng=1
xcep elec clamp_b vclamp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcfn vfb pd vclamp vss sg13_lv_nmos w=1u l=0.13u ng=1
xcfp vfb pd_b vclamp vdd sg13_lv_pmos w=2u l=0.13u ng=1

* follower while held: vfb shorted to elec, so the ota holds elec at vref plus its own offset
* against the clamp, and the sensor's double layer is at its working voltage at the clamp release
* open in power-down, where both ends sit at vclamp
xfbn vfb hold elec vss sg13_lv_nmos w=1u l=0.13u ng=1
xfbp vfb hold_b elec vdd sg13_lv_pmos w=2u l=0.13u ng=1

* wire loads
cw1 elec vss 20f
cw2 vfb vss 10f
cw3 vo vss 10f

.ends gwalock_tia
