# Design notes

Design failures met while building the first cut, with cause and fix. Figures are from the schematic, in the named bench and corner.

## Multiplier common mode ran away
The CMFB tails first carried 0.25 uA each, so the 5x loads asked for 1.25 uA per side against 0.25 uA of tail. The output common mode rose to 0.78 V and the integrators drifted by 37 nA of common-mode current. Fix: CMFB tails of 0.4u/8u (0.05 uA each), so the diode's 0.05 uA sets 0.25 uA in each load.

## Multiplier transresistance too high
With 4 x rhigh w=0.5u l=80u of degeneration the small-signal transresistance measured 1.55 MOhm, because the pair's 2/gm is about 0.68 MOhm with body effect. That would give about 82 counts for the calibration resistor instead of 92. Fix: l=65u per segment (0.71 MOhm). Measured at 100 mV input: 73.8 nA per side at tt (1.36 MOhm), 56 nA at ss_cold and 100 nA at ff_hot, which tracks rhigh as Rf does.

## Integrator holds its charge for only about 65 us
benches/iq_gain.spice at tt showed the differential integrator voltage after one step decaying with a time constant near 65 us (45.6 us at ff_hot), against at least 130 us. The NMOS pair set it, not the loads: sg13_lv NMOS reaches a gm/gds of only about 36 at 2u/4u and 0.25 uA (58 even at 16u), so the pair side gave about 42 of the 48 nS at tt and the loads 5.8 nS. The quad's on devices sit in triode and do not cascode the pair, and ss_cold leaves no room for a separately biased cascode. Fix: a self-cascode of 8u/1u on the pair's gates (xca, xcb), which costs about 10 mV of source headroom. iq_gain, schematic, reads tau_us 242.6 at tt, 266.7 at ss_cold and 201.7 at ff_hot.

## iq_gain read the offset current as gain
With lo static the multiplier's offset current was not chopped, so it entered each path's slope, and ten mismatch samples at tt read 0.2 to 39 % while the steps agreed within 3 %. Fix: the slope comes from the difference of two inputs of opposite sign, the offset is printed as a current (offset_i_na, offset_q_na), and tau_us comes from three samples 40 us apart, so the decay's end point drops out. With `--samples 10` at tt the mismatch then reads 0.19 to 3.69 %, 7 of 10 over 1 %, the rest being the step sources' copies (up to 5 % between paths) and 1 to 2 % of transconductance. tau_us is clean on nominal runs only, since a sample's offset current drags the decay off centre.

## Step size
benches/iq_gain.spice at tt: an up step moves the differential by -143.4 mV and a down step by +139.0 mV, against 133 mV planned. The 30 fF of wire and comparator load and the step source's output resistance account for part of it. The up and down steps use the same current sources, so the calibration absorbs the common part.

## Multiplier headroom
benches/headroom.spice takes the operating point of the whole analog top with the clamp released, lo = 0 (xqa and xqb conduct) and chop = 0 (xka and xkb conduct). Three inputs are taken: zero, and an electrode current of 100 nA of either sign, which puts vtia at the corner's full-scale swing above or below vref. With the switches static the integrators have no DC path, so each case is centred within 2 mV by a bisection. At zero input it moves the stimulus level, as the noise bench does. With an input it moves a bench current source between the I integrator nodes (ibal), which stands in for the average step current. The margin is vds minus vdsat (vdss of the PSP model), or vds minus 4 kT/q for a device below threshold.

The table below is from the schematic, made with `signoff sim signoff/gwalock.toml headroom --corner ss_cold --schematic` and `--corner ff_hot`, on the multiplier with its self-cascode, foot switch and unit mirrors. At ss_cold 4 kT/q is 94.2 mV, vcm 648.7 mV and the integrator common mode 640.9 mV; at ff_hot they are 118.3, 791.0 and 789.1 mV. Full scale puts vtia 132.2 mV from vref at ss_cold and 67.6 mV at ff_hot, with about 82 and 74 nA of product current.

Each device is shown at the input that leaves it the least margin, marked (+) for vtia above vref, (-) below and (0) at zero input. Voltages are in mV.

| Device | ss_cold vds | ss_cold margin | ff_hot vds | ff_hot margin |
|---|---|---|---|---|
| xnb | 230 (-) | 135 | 130 (-) | 12 |
| xft | 4 (-) | -155 | 2 (-) | -345 |
| xta | 261 (-) | 167 | 349 (-) | 230 |
| xtb | 176 (-) | 81 | 308 (-) | 190 |
| xma | 78 (-) | -35 | 116 (-) | -31 |
| xmb | 75 (+) | -39 | 115 (+) | -33 |
| xca | 271 (+) | 176 | 308 (+) | 190 |
| xcb | 164 (+) | 70 | 259 (+) | 141 |
| xqa | 8 (-) | -100 | 4 (+) | -237 |
| xqb | 8 (+) | -101 | 3 (+) | -236 |
| xqc | 1 (+) | -93 | 1 (+) | -118 |
| xqd | 3 (-) | -91 | 0 (-) | -118 |
| xtc1 | 365 (+) | 271 | 620 (+) | 502 |
| xtc2 | 368 (-) | 274 | 621 (-) | 503 |
| xc1 | 706 (-) | 612 | 696 (-) | 578 |
| xc2 | 279 (-) | 185 | 374 (-) | 256 |
| xc3 | 707 (+) | 613 | 697 (0) | 579 |
| xc4 | 278 (+) | 184 | 374 (+) | 255 |
| xpb | 502 (0) | 364 | 421 (0) | 234 |
| xpm | 846 (+) | 708 | 1188 (+) | 1002 |
| xla | 434 (-) | 327 | 529 (-) | 387 |
| xlb | 438 (+) | 329 | 531 (+) | 388 |
| xpd | 426 (-) | 319 | 322 (-) | 180 |
| xka | 3 (-) | -169 | 1 (-) | -361 |
| xkb | 0 (0) | -169 | 0 (0) | -361 |
| xkc | 1 (0) | -93 | 1 (0) | -118 |
| xkd | 1 (0) | -93 | 1 (0) | -118 |

The devices with a negative margin are the switches, the foot switch xft and the bottom devices of the self-cascoded pair (xma, xmb). The on devices of the quad and the output chopper sit in triode with at most 8 mV across them, the off devices carry no current, and xft drops 2 to 4 mV common to the diode and every tail. The pair's bottom devices run about 35 mV under their vdsat by design, since the 8u/1u top devices saturate with 70 mV of margin or more. The tightest saturated devices are xcb (70 mV) and xtb (81 mV) at ss_cold with the full-scale input, and the diode xnb at ff_hot (12 mV), which can't leave saturation.

## Channel bench read its frames in reverse
The first channel run at tt gave count_i 76 and count_q 0 for the "sensor" and 38 and 35 for the "calibration resistor". The bench's switch models are closed when their control is low (swoff) and open when it is high (swon), so the calibration resistor is connected first and the sensor second, while the bench labelled them the other way round. Fix: the first frame is read as the calibration frame and the second as the sensor's, and the supply current is averaged over the second frame. The sensor is switched in at a zero crossing of the stimulus, where its double layer needs no charge.

## Full-scale count below the plan
signoff sim channel at tt reads 76 counts for the calibration resistor and 38 and 35 for the sensor, against 92, 46 and 42 in the plan, and 66, 32 and 32 at ff_hot. All three fall by the same factor, so the single complex calibration removes it: the real-part error is 0.41 % at tt. Two causes add up. The step is about 7 % larger than planned (iq_gain: -143 and +139 mV against 133 mV), and with a rectified input the integrator sits near its upper threshold, where the 65 us leak of the uncascoded loads returns charge continuously. The leak is listed in signoff/pending (integrator-leak).

## Integrator swing beyond the plan
The same run shows the integrator nodes between 0.54 and 0.83 V at tt (0.62 to 0.92 V at ff_hot), about +/-130 mV around their mean against +/-100 mV planned. A decision taken at a falling edge moves charge only during the next full clock, so at full scale the differential reaches the threshold plus nearly two clocks of signal before a step lands. It is listed in signoff/pending (integrator-swing) with the headroom table.

The headroom bench also holds the I integrator at 260 mV differential, the largest swing seen in the channel, with a full-scale input of each sign (signoff sim, schematic). With the input that drives the integrator the way it swings (the case that the channel reaches), every device that must saturate keeps a positive margin at ff_hot, the least being the self-cascode's top device xcb at 30 mV. At ss_cold xcb is 85 mV below its vdsat and the CMFB pair device xc2 keeps 13 mV, and the common mode falls 13 mV below its centred value. This is the gain cliff met earlier at ss_cold, reached only in the calibration frame's largest swings. The channel at ss_cold still reads 2.85 % with the ratio-1 CMFB (signoff sim, extracted core), and the row stays in signoff/pending (integrator-swing).

## Transient runs stopped with 'timestep too small'
The whole channel stopped with 'timestep too small' at some clock edges, at ss_cold, ff_hot and in two of the four mismatch samples, while tt ran through. Each case repeats exactly, so every experiment below was a copy of the signoff deck of one failing run, started by hand. Two kinds of stop were seen.

- Most stops fall exactly on a rising clock edge (77.5, 272.5, 505.0, 542.5, 625.0 us), with 'cause unrecorded'. At each of them the logic changes an output about 15 ns later, but the stop comes on the first step after the edge's breakpoint. Tolerances, the gear method, gmin, shunts, a larger d_cosim delay, ideal resistors in place of rhigh and rppd, and a logic whose co-simulator never loaded all left stops of this kind. Pausing the run 90 ps before such an edge with `stop when` and resuming it let the run pass that edge, and a copy paused before 77.5 us and 272.5 us ran to the end. Why a pause helps is not known; resuming sets up the analysis again.
- A few stops fall 10 to 14 ns after a falling edge, while the four comparators regenerate and their latches flip. Breakpoints every 2 ns through that window made them more frequent (three stops in six runs), so they are not a matter of step size.

Two more things were seen on the way. With a clock that has no breakpoints (a sine through two inverters), ngspice stepped over whole clock edges in one 50 to 200 ns step and the SR latch's series nodes reached -1.9 V, so between breakpoints the truncation error control does not follow these edges. Also, in two of the copies d_cosim printed 'XSPICE time is behind vtime' after a rejected step, as its code model can't abandon a time step.

Fix: the channel bench pauses and resumes 1.5 ns before every rising clock edge, with a zero-load pulse source placing a breakpoint there, and steps at most 25 ns. The d_cosim output delay stays at 10 ns, about a register and buffer at the slow corner. The comparator, driver and bias blocks got 1 fF of diffusion and wire on their internal series nodes. On copies of the seven channel runs of the sign-off (three corners and four samples), the pauses alone left one stop in the six runs tried, the pauses with the capacitors one in seven, the 25 ns step alone one in seven (ff_hot at 505.0 us), and all three together none. A 50 ns step with the pauses and capacitors left two in seven. The sign-off run of .ci/run in a fresh clone then ran all seven through. The 25 ns step makes the run at tt about 90 s longer (372 s against 283 s in two batches of seven runs side by side). Alone on one thread the run at tt took 359 s of ngspice (360 s for `make channel` with its set-up), just inside the 6 minutes allowed.

On the extracted core the stops came back. Of eleven channel runs with the pauses (three corners, four samples at tt and four forced-offset runs), three stopped 10 to 15 ns after a falling clock edge while a comparator's latch flipped, at 46.3 us (ss_cold), 318.8 us (tt, sample 1) and 446.3 us (ss_cold, +1.5 mV), and the ss_cold run of an earlier batch failed its operating point outright (gmin and source stepping both failed). Copies of the failing decks ran through with each of: xtrtol at its default, xtrtol=2, gear with xtrtol=3, and pauses before the falling edges as well, and a fourth copy with the falling-edge pauses stopped at 36.3 us. Since any change moved the stops, none of these is shown to cure them. The bench now keeps xtrtol at its default, which is the tighter setting, and ramps the supply up from 0 V over 0.5 us, so that the operating point is trivial. Its first frame still starts at 26.25 us, after ready.

After the CMFB moved to ratio 1 and the core's cmo and pg became separate ports, the runs at tt, at ss_cold (with both forced offsets and four mismatch samples at ss) and at ff_hot with -1.5 mV ran through, while ff_hot stopped at 201.27 us and ff_hot with +1.5 mV at 123.77 us, each 15 ns after a falling clock edge (signoff sim, extracted core). A copy of both decks that fed the comparators' outputs to the logic's adc_bridge through a unity buffer and a 10 ns RC, so that the bridge's threshold crossing came after the regeneration, ran the first past 767 us and stopped the second at 648.77 us, again 15 ns after a falling edge. The bridge's input is therefore not the cause, which agrees with the earlier copy whose logic was replayed by PWL sources. The rows fed by these runs are listed in signoff/pending.

## XSPICE slows the channel bench
With a d_cosim instance present, ngspice cuts trtol to 1, and the channel bench took 6 to 8 minutes at tt. xtrtol=3 brought it to about 4.5 minutes and moved one count by one, and was used until the core was drawn (see the stops above). xtrtol=7 let the Icarus shim see time run backwards after a rejected step, and the run hung.

## Bias hold capacitors lost
xcp and xcn each named both a transistor and a threshold hold capacitor in the bias, so one of each was dropped. Fix: the capacitors are xhp and xhn.

## References settled too slowly after a pd release
vcm and the thresholds settled with a 10 us time constant (13 us at ss_cold), from the 8 Mohm reference string against the 1.5 pF holds. Fix: a 0.85 Mohm string; benches/startup.spice gives 3.1 us at tt and 4.45 us at ss_cold. It costs 1.3 uA, so the bias draws 2.1 uA at tt. The comparators now trip at +/-73.7 mV at tt instead of 76.8 mV, since the lines recover between decisions while the integrator nodes do not.

## Start-up figure read from leakage
The first startup bench printed -1.43 us at tt, because the current passed 90 % before the supply did, and printed 1e6 us rather than nothing when the bias never started. Fix: the figure is clipped at zero and omitted when the current never reaches 90 % of the value after an ordinary pd release. With the start-up devices removed the beta multiplier still starts from its own leakage (8.95 us to settle at ss_cold instead of 1.44 us); with its core held dead the bench prints no figure.

## Reset too slow at ss_cold
benches/drv_pulse.spice at ss_cold: the 86 ns one-shot left 69 mV of a 149 mV integrator differential, because the 0.5u/1u reset switch is about 80 kOhm at the 0.56 V common mode there. Fix: 3u/8u, which leaves 0.31 mV.

## Bench faults found while measuring
- The noise bench's secant search never moved, because vectors made with let belong to the plot of the last op. The search state is now kept in control variables.
- The noise bench read its figure from a noise plot with meas, which ngspice 45 refuses, and setplot noise1 named the wrong plot after several runs. The 10 kHz point is run alone and inoise_spectrum read as a scalar.
- cmfb_loop injected a voltage only, and read 92 deg, because the load gates' current returns through the source into the CMFB diode. Middlebrook's two injections give 73.5 deg at tt.
- tia_loop had no electrode load. With the 2 pF that the other benches carry, pm_cal_deg at ff_hot reads 66 deg, against 62 deg without it (FC-3).
- The wakeup and powerdown benches saved neither vdd nor pdin, so every measure that used them failed. The wakeup bench also released pd exactly on a clock edge, a race that gave the fastest case; pd now falls 50 ns after an edge.

## Power-down current at ff_hot
The powerdown bench read 60.0 nA at ff_hot against 20 nA (`signoff sim signoff/gwalock.toml powerdown --corner ff_hot --samples 0`, extracted core, before the changes below). A copy of that deck with a zero-volt source in the supply of every block instance of gwalock_afe, averaged over the bench's window (20 to 30 us after pd rises), and the device currents at the end of the window (`show` after the transient) gave the breakdown below. Two kinds of leakage dominate at ff_hot: the off current of long NMOS, which is several times that of a minimum-length device because of the halo (a 0.3u/8u device with its gate at vss leaks about 1 nA, a 1u/2u one about 5 nA), and the gate leakage of thin-oxide NMOS with vdd across the oxide, about 4 nA/um2 (a 1u/0.5u device draws 2.3 nA).

| Block | Before (nA) | After (nA) | Leading devices before | Leading devices after |
|---|---|---|---|---|
| Comparators, four | 24.9 | 5.4 | latch PMOS xa1 off (2.2 each), the latch NMOS off (1.3 each), the tails xti and xtt through the pairs (1.9 each) | each: latch 0.29, the pairs' gate-drain leakage and the tail stacks 0.46, the output inverters' gates 0.31 |
| Drivers | 24.9 | 3.7 | clamp driver feeding the TIA clamp NMOS gates (7.2), step drivers feeding the idle pull-downs' gates (1.56 each), lo_q toggling inside the window (about 6), about 0.3 for every other stage | pd and its gate loads 0.32, clkc 0.27, rst_b 0.22 |
| Core (extracted) | 6.4 | 6.8 | CMFB followers xc1 and xc3 (0.9 each), bias mirror xpb and xpm (1.1) | CMFB followers (1.37 each) |
| TIA | 2.5 | 1.1 | output stage xpo (1.5), clamp PMOS xsa | header xph (0.48) |
| Bias | 1.2 | 1.2 | xdp, xrh, xcz | string header xrh (0.30), xdp (0.21) |
| Load-gate pull-ups (analog top) | | 0.35 | | |
| istep pin | 0.1 | 0.1 | | |
| Total | 60.0 | 18.5 | | |

The changes, each measured on the same split copy:
- TIA: the power-down clamp NMOS xsc, xsd and xse became 0.15u/0.13u and xsa, xsb 0.3u/0.5u, which took 6.8 nA of gate leakage off the clamp driver (60.0 to 52.9 nA). A 10u/1u header xph, gated by clamp, stacks a second off device on the output stage (1.47 to 0.48 nA).
- Drivers: lo and chop are held in power-down, with the quad open and the chopper passing inp to intp, so lo_q no longer toggles inside the window. Every stage whose output is high in power-down has two stacked NMOS, and a stage whose output is low there has a 0.5u PMOS where its edge is not timed. The step switches are all closed in power-down (up_b = dn_b = 0), which removes 1.2 nA of gate leakage from each of the core's idle pull-downs xip1 and xip2. rst is low in power-down.
- Comparators: a 0.3u/0.13u foot under each 8u tail, the latch NMOS as stacks of two 0.15u devices, the latch PMOS xa1 and xb1 at 0.3u/0.5u and the output inverters' NMOS at 0.5u (24.9 to 5.4 nA for the four).
- Bias: ib_mi and ib_mq are pulled to vdd, so the core's bias mirrors are off. The beta multiplier's pd switch, the output sinks' switches and the step reference's switch are stacks of two.
- Analog top: pg_i and pg_q are pulled to vdd, which turns the multiplier loads and their CMFB diodes off. Each integrator node is held at vss by two stacked 0.15u/0.13u NMOS, so the closed step switches leave the sinks no drain voltage, and the comparators' pairs and the core's followers see low gates.

The figures after the changes come from the same split applied to the ff_hot deck of `signoff sim signoff/gwalock.toml powerdown wakeup startup cmp_th drv_pulse tia_loop --corner tt,ss_cold,ff_hot --samples 0` on d4bea7f (extracted core), which reads 18.5 nA at ff_hot, 2.43 nA at tt and 1.20 nA at ss_cold (60.0, 9.15 and 5.70 nA before). The core's remaining 5.5 nA is its CMFB followers xc1 and xc3 (1u/2u), whose drains sit at vdd and whose gates and sources rest near 0.15 V. The core was not changed here. In a copy of that deck with a 2u/0.5u PMOS header on each multiplier's follower drains, gated by pg, the total was 14.1 nA (core 1.3 nA) with the awake current unchanged.

The changes move a few awake figures of the same runs (before, from the same command on 01f64fb): the beta multiplier's stacked switch lowers the bias currents by under 1 % (startup ib_tia_ua 0.9997 to 0.9915 at tt), the stacked one-shot NMOS lengthen the frame reset (drv_pulse width_ns 61.9 to 69.3 ns at tt, 86.0 to 91.2 ns at ss_cold, 45.0 to 53.2 ns at ff_hot), the slower NOR pull-ups lengthen the slowest driven edge (edge_ns 4.51 to 5.37 ns at tt), and the smaller latch devices lengthen the comparator's decision (cmp_th latch_hi_ns 13.37 to 14.06 ns at tt) with the trip points unchanged.

The channel at tt on d4bea7f (`signoff sim signoff/gwalock.toml channel --corner tt --samples 0`, extracted core) counts 82 for the calibration resistor and 41 and 38 for the sensor (81, 41 and 38 before), reads a real-part error of 1.53 % and a phase error of 0.28 deg (2.80 % and 0.29 deg before) and draws 15.85 uA (15.97 uA before). The calibration count moved by one, about the 1.2 % that the real-part error moved, consistent with the slightly lower bias currents and the longer frame reset.

The core's own paths were opened earlier: a foot switch xft gated by vcm opens every mirror of each multiplier, and the sink's pull-up chain xir, xin1 and xin2 is open in power-down. The integrator's netlist says that rst opens it. With rst now low in power-down, up and dn (both high there) open it through xin1 and xin2.

## Power-down: an open quad and chopper raised the core's leakage
Opening both the quad (lo = lo_b = 0) and the output chopper (chop = chop_b = 1) in power-down left the multiplier outputs floating. They fell to about 0.47 V and the CMFB followers' sources fell further, so each follower leaked 2.4 nA instead of 0.9 nA (core 6.4 to 12.5 nA on the split copy). Fix: the chopper is held in one phase (chop = 0), which ties the outputs to the integrator nodes.

## Power-down: closed step switches drained the integrators through the sinks
Closing every step switch in power-down, to take the gate voltage off the idle pull-downs xip1 and xip2, joined the sink nodes to integrator nodes resting near 0.76 V. Each 2u/8u sink then leaked 3.3 nA with its gate at vss, and each stack of idle pull-downs another 1.1 nA (core 11.2 nA on the split copy). Fix: the analog top holds the integrator nodes at vss in power-down.

## Power-down: gate leakage on lo and rst with the integrators at vss
With the integrators held at vss, the quad held closed (lo = 1) and rst held high put the full supply across the gates of the quad and reset NMOS over a channel at vss, about 2 nA on each lo line and 1.6 nA on rst (split copy, 23.4 nA in all). Fix: the quad is open in power-down and rst is low there. The clamp still holds rst high after a pd release until the clamp itself is released.

## Power-down: integrators start a wake-up from vss
Holding the integrator nodes at vss in power-down leaves the CMFB to raise them after a pd release. In a copy of the ss_cold wakeup deck of the signoff run of d4bea7f, with the integrator nodes saved, the I integrator's common mode was still 120.5 mV below its value at 120 us when ready rose, against 6.7 mV in the same copy of the run on 01f64fb, where the nodes rested near 0.64 V through the bench's power-down. The wakeup rows do not see it, but a frame that starts at the first ref_i edge after ready would begin with the integrators low, where the multiplier's gain falls at ss_cold (see the headroom notes). Two mitigations were tried on copies. Tying each integrator node to vcm through a switch closed while clamped (vcm is vss in power-down) raised the power-down current to 19.6 nA at ff_hot. Two series PMOS per node from vcm, closed only between the pd release and the clamp release, kept 18.55 nA but left the common mode 117.7 mV low at ready, so the clamp phase is too short for vcm to pull 12 pF up through the string. Not fixed yet. It is listed in signoff/pending (powerdown-wakeup).

Fix: between the pd release and the clamp release (the drivers' new output hold, high while clamped and awake), a transmission gate on each path ties the integrator to vclamp, which is low impedance and at 0.6 V. rst shorts each pair in that phase, so one gate a path charges both sides. In power-down the gates are open and leak about 1.2 nA at ff_hot from vclamp into the held nodes (the powerdown bench's clamp current moved from -79.99 to -78.75 nA), not from vdd. Copies of the signoff wakeup decks with the integrator nodes saved (`signoff sim signoff/gwalock.toml wakeup`, schematic of the blocks and extracted core, on 97a0500 and with the previous analog top and drivers spliced in) gave the common mode at ready against its value at 155 us:

| Corner | From vss (before) | Precharged to vclamp | TIA error at ready, before and after |
|---|---|---|---|
| tt | 8 mV high | 37 to 41 mV high | 0.10 and 0.18 % |
| ss_cold | 87 to 93 mV low | 19 to 26 mV high | 0.58 and 0.28 % |
| ff_hot | 57 mV high | 56 to 57 mV high | 0.15 and 0.16 % |

At ff_hot the loads raise the nodes to 0.61 V within the clamp phase in either case, and the common mode then overshoots by itself, so the remaining error at ready is the CMFB loop's own recovery. It rises past vcm and settles over about 100 us at ss_cold. The worst case at ready falls from 93 mV to 57 mV. `signoff sim signoff/gwalock.toml powerdown --corner ff_hot` on 97a0500 reads 18.49 nA (18.27 nA before), and at the three corners wakeup meets its rows and drv_pulse gives its reset pulse and residue (53 to 91 ns, 0.22 to 0.62 mV).

## Power-down: the TIA's output sink leaked from vclamp
The powerdown bench read the vdd current alone, with the istep reference drawn from vdd and the calibration resistor driven, so it never saw the DC current that vclamp supplies in power-down, and its clamp reading was dominated by the resistor's signal current. The row now sums the currents drawn from vdd, vclamp, vref and istep. The bench measures each pin on its own source, with the Randles sensor at elec and the stimulus at its DC level. On the unchanged circuit the sum read 28.41 nA at ff_hot against 20 (`signoff sim signoff/gwalock.toml powerdown --corner ff_hot --samples 0` on ee2e744, schematic blocks and extracted core).

Cause: in power-down xcfn and xcfp hold vfb and vtia at vclamp, so the OTA's output sink xno (8u/8u, gate at vbn, which the OTA's clamp holds at vss) has 0.6 V across it and leaks 12.7 nA at ff_hot, all of it from vclamp. The header xph stacks a second off device on the output PMOS, and the sink had no counterpart. The precharge NMOS xwin and xwqn stand off vclamp over an integrator node held at vss and leaked 0.63 nA each. Fix: a 2u/0.13u foot xnf under xno, gated by the OTA's clamp_b, drops 1.3 to 1.6 mV at 4 uA and leaves the stack 0.60 nA, and the precharge NMOS are stacks of two 0.5u/0.13u devices (0.10 nA each).

The bench used to average over 20 to 30 us after pd rises, where the leakage has not settled. Copies of the ff_hot deck of 9467037 with a zero-volt source on every block's vdd, vclamp and vref inside gwalock_afe, run for 300 us of power-down, read the vdd share at 18.38, 15.13, 14.17 and 14.11 nA over 20 to 30, 70 to 80, 170 to 180 and 290 to 300 us after pd. After pd the drawn core's floating nodes (the CMFB followers' sources, the multipliers' mirror and foot nodes) sit near 0.1 V and are charged only by the followers' leakage, whose gates their sources bootstrap, so the core falls from 6.47 to 1.03 nA over about 250 us. The OTA's tail drifts from 0.52 V 20 us after pd to 0.41 V, and the displacement current of its 200 um2 input pair raises vref from 0.48 to 1.40 nA and vclamp by about 0.6 nA in the early window. Holding clk from 35 us moved the vdd share by 0.12 nA, so the clock adds little. The bench now averages over 270 to 300 us after pd, where no share moves by more than 0.03 nA against the 20 us before, and prints the sum over the old window as idd_early_na.

Breakdown at ff_hot over 270 to 300 us after pd, from such copies with the circuits of 9467037 (before) and ae3f950 (after), the device currents read by `show` at the end of the run:

| Pin | Before (nA) | After (nA) | Leading blocks and devices before | After |
|---|---|---|---|---|
| vclamp | 13.88 | 0.78 | xno through the vfb clamp xcfn and xcfp (12.29), precharge NMOS xwin and xwqn (1.25), elec clamp (0.33) | elec clamp (0.36, mostly the gate of the OTA's pair xpb), vfb clamp (0.24, the sink stack's 0.60 less 0.54 from xpo and xph), precharge stacks (0.19) |
| vref | 0.48 | 0.48 | OTA pair xpa (0.31), multiplier pairs in the core (0.18) | unchanged |
| istep | 0.09 | 0.09 | open istep diode | unchanged |
| vdd | 13.96 | 13.96 | comparators 5.46 (1.37 each), drivers 3.92, TIA 2.18 (xsb 1.26 through the cascode xcb and the sink xnb, header xph 0.48), bias 1.20, core 1.03 (four CMFB followers, 0.15 each), load-gate pull-ups 0.16 | unchanged |
| Sum | 28.41 | 15.32 | | |

Tried on a copy of the TIA alone in its power-down state (op at ff_hot): an NMOS holding the OTA's tail at vss, gated by clamp, removes the tail's drift but raises the settled current from vdd, vref and vclamp by 0.29, 0.17 and 0.16 nA, so it was not kept. With a 4u foot of two fingers the TIA drew 0.89 nA from vclamp there, against 0.38 nA with the 2u foot. For the precharge NMOS, a single 1u/0.5u device leaks 5.2 nA (the halo again), a stack of two 1u devices 0.19 nA and a stack of two 0.5u devices 0.095 nA.

After the change (`signoff sim signoff/gwalock.toml powerdown --corner tt,ss_cold,ff_hot --samples 0` on ae3f950, schematic blocks and extracted core) the sum reads 1.46 nA at tt, 0.31 nA at ss_cold and 15.32 nA at ff_hot, and idd_early_na 3.35, 0.70 and 21.25 nA. The foot lowers the output stage's current by 1.5 to 2.3 % (4.21 to 4.14 uA at tt, from an op of the tia_loop decks) and moves vtia's DC by about 5 uV. The same command with tia_loop, noise, wakeup, startup and cmfb_loop on ae3f950 and on ee2e744 gives the TIA's phase margin within 0.03 deg and with the calibration resistor within 0.24 deg, the noise, the wake-up time, the start-up and the CMFB loop unchanged, and the TIA error at ready 0.182, 0.265 and 0.155 % (0.184, 0.285 and 0.156 % before). Copies of the ss_cold wakeup decks of both runs with the integrator nodes saved put intp_i at 621.9 mV when hold falls, against 621.6 mV with the single 1u precharge NMOS, so the stacks still finish the precharge. The rest of the vdd share is spread over many devices of 0.1 to 0.5 nA, the largest single path being the OTA's right cascode and folding sink behind xsb (1.26 nA).

## Comparators kick the reference lines
A copy of the ss_cold channel run with every node saved shows vthp, vthn and vcm moving together by about 50 mV at every clock edge: up by about 55 mV as the comparators start to precharge and down by about 45 mV as they start to evaluate, settling back in about 1.5 us. The eight threshold devices (6u/1u) couple the swing of their drains into the 1.5 pF holds, and vcm follows through the reference string. Between 500 and 542 us each line spans about 75 mV peak to peak, while their difference spans 63 to 79 mV (nominal 70 mV there), so the trip points move by several mV and the integrators' common-mode reference is disturbed at every clock. Not fixed yet: larger holds slow the wake-up, so the options are a lower-impedance string, a buffer, or smaller threshold devices with less offset margin. It is listed in signoff/pending (reference-kick).


## Real-part error at ss_cold: the multiplier's common mode sat low
The channel at ss_cold read 5.31 % (signoff run of the last landing, schematic). A copy of that run with the integrator, step and reference nodes saved was taken apart clock by clock, fitting each clock's change of the integrator differential to the demodulated TIA output, the up and down steps and a leak. Demodulating vtia itself over the same windows gives a real-part error of -0.7 %, so the TIA and the frame timing are not the cause. The counts, corrected by each frame's residue, place the calibration frame's phase 1.3 deg away from the sensor frame's, which is about 2 % of real part at the sensor's 42 deg. The fit fails only in the calibration frame's Q path, which swings to -208 mV: in the 14 clocks with the differential below -150 mV the integrator loses about 27 mV a clock, about three steps in the frame. A DC sweep of the core at ss with the integrator nodes forced shows the cliff. With the common mode at 0.588 V the gain is flat to +/-200 mV and falls to zero at 250 mV, where the low node is at 0.46 V; with the common mode at vcm (0.648 V) it is flat to +/-250 mV. The integrators sat at 0.588 to 0.605 V because the multiplier's CMFB ran 42 mV below vcm: its 0.4u diode and tails are narrow devices that do not scale to the 2u loads and tail sources, so the loads gave 4.4 times the diode current instead of 5 and the CMFB pairs had to unbalance to make up the difference (23 mV low at tt, 11 mV at ff_hot). A run with the frames started 200 us later read 4.04 %, with one count more in the calibration frame.
Fix: every mirror in the multiplier is built from the same 2u/8u unit (the loads and the tail sources five units, the CMFB diode and tails one). In a DC run of the multiplier this brings the outputs to within 8 mV of vcm at ss_cold, 5 mV at tt and 2 mV at ff_hot.

## Core layout
layout/gwalock_core.py draws the core from the netlists' sizes and one placement table, and `signoff run signoff/core.toml` passes DRC and LVS on it (14,715 um2). Faults met while drawing it, with the figures from core_step and iq_gain on the extracted core:
- Every inner net first went to a column at the centre, which put 34 to 40 fF on the step-source nodes. Those nodes rest at a rail between steps, so their charge came off every step (112 mV at tt), and it kicked vstn. Fix: Metal3 risers over the devices, and the step sink next to its switches.
- The step fell to 108 mV at ss_cold once the tails grew to 17 units, because the nsp track ran about 40 um beside vstp. Fix: the step switches grouped apart from the reset and chopper devices, and the sink and source moved next to them (116 mV).
- The up step was 4.6 % larger than the down step at tt, because the dn_b track ran beside vstn for about 28 um (7 fF) and each dn_b edge dipped the sink's bias. Fix: the bias spines run between the supply spines, and the quad row was reordered (0.6 %).
- Q's two capacitor plates were neighbours in the order Ip Qp Qn In, which added 3.2 fF between them and set the paths' steps 0.18 % apart. Fix: TopMetal1 vss shields between and beside all plates, and full-width top-plate tracks with vss shields between them (0.016 %).
- The cascode drawn as 1u units held the integrators for 191 us at tt against 245 us on the schematic. 4u units give 225 us and keep the pair's centroid.
- With the intn track next to rst_b, the two integrator nodes took unequal charge at the end of a reset. Fix: the reset PMOS units first in their row.
- The PMOS units' own pSD left notches (pSD.b), ring contacts crowded at the corners (Cnt.b), and short one-terminal tracks were under the minimum area (M2.d). Fix: one pSD shape a row, spacing-aware ring contacts, a minimum track length.
- KLayout's -r ignores SystemExit and exits with 0, so a table error passed silently. The script raises its own exception instead.

## CMFB phase margin lost with the unit mirrors
With the multiplier's loads built of five 2u/8u units, cmfb_loop read 49.3 deg at tt, 54.7 at ss_cold and 46.2 at ff_hot against 73.5 deg at tt before. The loads put about 1.1 pF on the load gates, and the CMFB diode at 0.05 uA placed their pole near the loop's 160 kHz crossing. These figures came from the schematic multiplier and integrator: cmfb_loop instantiated gwalock_mult and gwalock_integ, so the drawn core never entered it, although the README had called them extracted. The core also joined each CMFB diode to its load gates inside, which left the extracted netlist no point to break the loop. The core now brings cmo and pg of each path out as separate ports, the analog top joins them, and cmfb_loop breaks the I loop between them on the extracted core.

Fix: the CMFB runs at ratio 1. The loads and the diode are one unit each and the CMFB tails five units (0.25 uA each), so the diode carries the loads' current and their pole moves up by its gm. cmfb_loop then reads 85.7, 89.8 and 83.8 deg at tt, ss_cold and ff_hot on the extracted core (signoff sim, unity gain near 170 kHz), against 86.5 deg at tt on the schematic. Running both cmo rows straight to their spine first put 44 fF on cmo_i, 13 fF of it to vcm; a riser over the devices joins the two rows, so that only one reaches the spine, and brings it to 25 fF with 3 fF to vcm. A five-unit diode with the five-unit loads kept read 77.9 deg at tt and was not taken, since it needs twelve more units. The supply rises by about 0.9 uA and the core becomes 198.4 by 70.8 um (14,045 um2), one pMOS row fewer. The one-unit loads match about 2.2 times worse, and iq_gain reads offset currents up to 6.5 nA over ten samples at tt; the output chopper removes them over a frame, but they take step-rate headroom. The first layout table for this change, with a fourth mirror row, broke the capacitor tracks (LVS) and the latch-up tap spacing (DRC LU.b); the table kept puts the 25 mirror units in the three existing rows with the centroids of nb, ta and tb at the array centre.

## Channel stops traced to the comparators' SR latch
The four channel runs of the sign-off that stopped with 'timestep too small ... cause unrecorded' (ff_hot at 201.265 us, ff_hot with +1.5 mV at 123.765 us, tt samples 1 and 2 at 538.76 and 581.26 us, signoff sim, extracted core) were traced on copies of their decks. The ff_hot decks and tt sample 1 stopped again at the same times. A small library preloaded into ngspice wraps the eval function in psp103.osdi's descriptor and enables the FE_INVALID trap only around each call, so that the first NaN stops the run inside the model. On the trap it prints the instance name that ngspice passes to the model, that instance's node voltages, and for each of the last 200 Newton iterations the nodes outside -0.6 to 2 V in the solution vector handed to the model (CKTrhsOld), with every node of a chosen comparator in full. It needs neither gdb nor a debug build of ngspice.

In both ff_hot decks a comparator's NOR latch ran away first, about 15 ns after a falling clock edge while the strongarm was still regenerating. With +1.5 mV it was the I high comparator (xafe.xchi), being reset with setp at 0.43 to 0.58 V and outp at 0.46 V.

| Step | Iterations | Nodes of xafe.xchi (ff_hot, +1.5 mV) |
|---|---|---|
| 123.76508 to 123.76606 us (0.98 ns) | 17, failed | the series node nb (between xb1 and xb2) at 15.6 V on the third iteration, then qb at -2.0 V |
| to 123.76537 us (0.29 ns) | 7, rejected | inside the rails |
| to 123.76526 us (0.18 ns), iterations 2 to 8 | | qb 0.74, 1.19, 0.90, 0.62, 1.34, 0.91, 0.47 V and q 0.51, 0.06, 0.23, 0.71, 0.14, 0.26, 0.89 V, swinging about the latch's switching point with growing amplitude |
| same, iteration 9 | | one update puts qb at 6,923 V, q at -3,405 V, nb at 2,090 V and na at -979 V |
| same, iterations 10 to 19 | | the strongarm's nodes, then clkc and the other three comparators, follow to 1e4 to 1e16 V |
| same, iteration 20 | | FE_INVALID in the eval of xafe.xchi.xa2, gate (setp) at 3.8e16 V, source (na) at 3.7e9 V |

At ff_hot without offset the same sequence ran in the Q high comparator (xafe.xchq): nb at 9.4 V on the third iteration of a 0.86 ns step, then on a 0.24 ns retry q at -14.1 V and qb at 10.5 V on the first iteration, and after 18 iterations inside the rails one update to qb 2,054 V, q -1,049 V, nb 437 V and na -209 V. The trap then came in xafe.xchi.xr3 with its drain (di1) at 4.6e7 V and gate (clkc) at -3,307 V. The NaN is therefore born in whichever junction first sees an absurd forward bias, often in a device far from the latch that ran away, which is why the earlier trap pointed at a sqrt in a latch that happened to be flipping.

The cause is the latch's regeneration inside one Newton solve. The strongarm's long tails make its losing output fall slowly, so setp or setn crosses the middle of the rail over several steps and holds the SR latch near its switching point, where its loop gain is high and the step (0.2 to 1 ns) is long against the latch's own time constant. The linearised q and qb then overshoot from iterate to iterate, and an update from a nearly singular Jacobian throws the latch to kilovolts. PSP103 has no voltage limiting to pull such an iterate back, and every retry starts from it.

Tried: the NOR latch was replaced by an inverter pair (0.5u/0.3u PMOS, 0.5u/0.13u NMOS) flipped by 1u/0.13u NMOS pull-downs on setp and setn, which has no series node. Copies of the ff_hot decks with only this change ran through (extracted core), reading 72 and 3 counts in the calibration frame, 35 and 34 in the sensor frame and 22.2 uA in both, the figures that the Sparse-solver run of ff_hot had given, and tt sample 2 passed its stop and was halted at 692 us. But tt sample 1 then stopped at 6.268 us, 18 ns after the second falling clock edge, with the same signature in two new latches at once (xchi and xclq, q at -1,522 V and qb at 384 V before the NaN). The latch topology only moved the stop, so it was not kept, and the comparator still has its NOR latch. A cure needs a latch that is never held at its switching point while its input crosses slowly, for example setp and setn driven by sharper stages, or the SR latch written as a code model; neither was tried.

Mitigation: the channel bench runs with `.option xtrtol=3`, and `make stress` records its stop rate (doc/channel_stress.md, extracted core). It does not cure the runaway. With it the three corner runs at tt, ss_cold and ff_hot ran through, and at tt the counts did not move (81 and 1 in the calibration frame, 41 and 38 in the sensor frame, 2.795 %, 0.293 deg, 15.97 uA, the same as signoff sim channel at tt without it). ff_hot now reads 1.394 % and 0.627 deg, as the Sparse-solver run did. ss_cold reads 0.51 % against 2.85 % in the README's sign-off run, a change of about one sensor count that was not investigated. But runs that had passed now stop: ss_cold with -1.5 mV at 826.26 us, tt with -1.5 mV at 173.76 us, and seed-2 samples 1 and 6 at tt at 801.26 and 81.26 us. On the seven runs that the sign-off shares with the record (the three corners and the four forced offsets at ss_cold and ff_hot), the default setting had stopped two (both at ff_hot) and xtrtol=3 stopped one. The stops were not traced. Over the whole record (doc/channel_stress.md) 18 of 22 runs ran through, about the rate of the default setting on the sign-off (7 of 11). The record lacks the crossing corner fast_wcs, which was not started for lack of time.

After the power-down changes and the rested step sources were merged, `signoff run signoff/gwalock.toml` on aaafc4d (extracted core, xtrtol=3) stopped 5 of its 11 channel runs: tt at 71.26 us, tt samples 2 and 4 at 511.26 and 591.26 us, ss_cold with -1.5 mV at 213.76 us and ff_hot with -1.5 mV at 566.26 us. The tt stop and the ss_cold stop were traced later to the strongarm, not the SR latch (see the section on the strongarm's regeneration). Copies of the stopped decks with one change each gave stand-in figures: tt without xtrtol=3 ran through (1.55 %, 0.36 deg, counts 80, 40 and 37), and so did ff_hot with -1.5 mV (2.93 %, 0.76 deg) and sample 4 (1.55 %, 0.36 deg). With the Sparse solver in place of KLU, sample 2 (0.41 %, 0.36 deg) and ss_cold with -1.5 mV (1.75 %, 0.18 deg) ran through, while tt stopped again at 71.26 us and sample 4 at 333.76 us. Neither change is a cure, since each moves stops as well, and xtrtol=3 stays. The rows are listed in signoff/pending (channel-stops).

## Counts bent against the input amplitude
At tt on the extracted core every input below full scale read high against the line through zero and the calibration count, by up to 1.5 counts, and beyond full scale the count fell short. benches/transfer.spice records the count against the input: ten frames in one run on the calibration resistor, the open electrode and resistors from 0.15 to 2 times full scale, with each frame's count also corrected by its residue (records/transfer.py, doc/transfer.md). The TIA output, demodulated over each frame by the multiplier's own reference, stays within 0.5 % of the resistor ratios, so the bend lies after the TIA.

The cause was the step charge. Between steps the sink rested at vdd and the source at vss, so at the start of every run of steps their nodes' charge came onto the integrator against the step. A run of steps therefore lost that charge once, while isolated steps lost it every time, and low inputs, whose steps are isolated, counted more per unit of charge than full scale. benches/step_rate.spice drives single and double steps into the core with no input (`signoff sim records/gwalock_records.toml step_rate --corner tt`, extracted core, core of 01f64fb): a single step moved 127.7 mV away from zero and 133.4 mV towards it, and a double 269.8 mV (up) and 269.9 mV (down), so a run lost 8.7 to 9.0 mV once, 6.4 % of the 139.4 mV that each step of a run moved. On the schematic (`--schematic`) the loss was 3.7 to 3.9 mV, so most of it was the drawn wiring on the sink and source nodes. The transfer record at tt on that core (corrected counts) read 0.52 and 0.96 counts over the line at 0.15 and 0.3 times full scale on the I path, and 0.51, 1.16, 1.14 and 0.94 counts from 0.15 to 0.75 times full scale on the Q path.

Fix: the sink and the source both rest at vcm, through PMOS switches gated by up and dn (xin1, xin2, xip1, xip2), so a node that joins the integrator starts within the integrator's own swing of it. The sink's rest path keeps xir, which rst opens in power-down and during the frame reset. step_rate on the extracted core then reads a loss of 0.24 mV (up) and 0.01 mV (down) for a run, and iq_gain's steps grow from -130.3 and +130.7 mV to -138.7 and +140.2 mV at tt, since a single step no longer loses the charge. The core is 198.4 by 69.95 um (13,878 um2), and `signoff run signoff/core.toml` passes DRC and LVS. At ss_cold and ff_hot the loss of a run falls from 7.2 to 7.4 mV and from 11.4 to 11.6 mV to within 0.33 mV (step_rate, extracted core). The record at tt then reads -0.06 to +0.18 counts from the line from 0.15 to 1 times full scale on the I path and -0.08 to +0.15 on the Q path, with fitted offsets of 0.20 and -0.07 counts (doc/transfer.md), against the 0.15 count of the budget line. The runs at the corners stopped early: at ss_cold the I path reads 0.18 and 0.28 counts over its line at 0.15 and 0.3 times full scale, and at ff_hot 0.05 count at 0.15 times full scale, so no offset is fitted there and the target is not shown at either corner. The channel bench at tt on this core reads a real-part error of 1.553 % and 0.358 deg, with counts of 80 for the calibration resistor and 40 and 37 for the sensor (`signoff sim signoff/gwalock.toml channel --corner tt --at vos=0`, extracted core), against 2.80 % before.

What is left is a smaller bend of the same sign, within 0.2 count at tt and larger at ss_cold, where full scale swings vtia by 132 mV. The multiplier's own DC transfer falls 0.64 % at 100 mV, which by a cubic law alone puts about 0.1 count at half scale and 0.10 count into the fitted offset at tt. A single step also moves about 5.6 mV more towards zero than away from it at tt, on the schematic as well (8 mV at ff_hot), which the integrator's leak explains only in part; the step sources' output resistance was not separated from it. Beyond full scale the loop runs out of steps: at full scale the product peaks at about 0.9 of the step rate, so at 1.5 times full scale the count falls 2.5 counts short of the line and no flag is raised.

## Transfer runs stopped with 'timestep too small'
The ten-frame transfer runs stop as the channel runs do, 10 to 15 ns after a falling clock edge while the latches flip, with 'cause unrecorded'. On the core of 01f64fb the I pass at tt stopped at 1666.26 us after four frames and the Q pass at 288.76 us before its first frame; a copy of the Q deck with `.option xtrtol=3` stopped at 2786.26 us after six. With the step sources resting at vcm, the I pass at tt stopped at 3728.76 us after nine frames, a copy of the Q pass with xtrtol=3 at 253.76 us, the I pass at ss_cold at 1368.77 us after three frames, and the I pass at ff_hot at 141.27 us. A seven-frame copy of the Q pass at tt with the deck's own options ran through. With a stop every few milliseconds of simulated time, a ten-frame run of 4 ms seldom reaches its end, so the later frames were taken from seven-frame copies (2.832 ms), which cover the fit from 0.15 to 1 times full scale but not the range beyond. Nothing here was changed to avoid the stops, which are the channel's own.

The frames share one run because every run pays for its wake-up and its own calibration frame, so one input a run would double the simulated time, and because every frame of a run is read against the same calibration on the same instance. A stop then costs the frames after it, which the seven-frame copies limit.

## Logic bench gave no figure when its testbench failed
With the planted logic fault applied (tests/faults/ctrl_frame_end_drop.patch), the fault's copy of the logic_bench row ended in an error rather than a miss: `make logic` then exited with 2 because it failed on a non-zero figure, and signoff reads a failed command as a run with no value, so the fault would not have counted as caught. Fix: `make logic` fails only when a figure is missing and leaves the judgement to the limits. `signoff sim signoff/gwalock.toml logic` on the patched tree of f0d4570 then read failures = 5 and missed logic_bench, the clean tree read 0 and 0, and the copy that `signoff run --only faults` planted on b4bceab missed logic_bench with 5 as well.

## Model missed the sensor's switch-in transient
The first channel model took both frames in the steady state. It was checked against a copy of the tt channel deck without xtrtol=3 that also saved vtia, the integrator and the logic's step signals (run by hand, extracted core, counts 80 and 1 for the calibration frame, 40 and 37 for the sensor). At the start of the sensor frame vtia reached the steady state only after about 3 us, rising from 4 mV while the steady state was at 44 mV. Cdl is switched in discharged, and at that phase the sensor's current is carried by only 0.45 mV across Cdl, which it reaches with the time constant (Rs || Rct) Cdl of 0.76 us on top of the TIA's own settling. The steady-state model therefore put 16 to 22 mV more on the integrator in the first two clocks, and its decisions parted from the transistors' from the third clock. At ss_cold it read 46 on the sensor's count_i against the transistors' 45 (2.2 %, signoff sim signoff/gwalock.toml model --corner ss_cold on 635e5ef).

Fix: the TIA and the source network run in the time domain (scipy.signal.lsim) from the stimulus start, with the sensor switched in as on the bench. At tt the model then takes the same steps as the transistors for the first 13 clocks of the calibration frame and the first 34 of the sensor frame, with the integrator within 2 mV of theirs at each falling edge, and at ss_cold it reads 45.

## Full-scale count traced to the step charge
The model bench's block decks at tt (signoff sim signoff/gwalock.toml model --corner tt on 8da2419, extracted core) explain most of the calibration count of 80 against 92 in the plan. The multiplier's transresistance is 1.24 MOhm rather than 1.39, which raises the count by 12 %. A step moves 251 fC up and 253 fC down rather than 200 fC, which lowers it by 20 %. With the bench's ideal 80 nA diodes in place of the bias block (iq_gain), a step moves 139 mV on the same 3.24 pF a side, about 225 fC, so about half of the excess comes from the step sources and their switches and half from the bias block's step reference. Neither share was traced further. The counts scale as the transresistance's inverse over the step charge, which the calibration removes. Each side of the integrator carries 3.24 pF with its wiring and loads, against 3 pF drawn.

## Multiplier noise deck lost its operating point
The mult deck held the I integrator's nodes on 100 MOhm for its noise run, and the operating point failed ('Too many iterations without convergence') at tt. With 10 MOhm it converges. The bench takes the two resistors' own noise, R_m sqrt(2kT/R) referred to vtia (36 nV/rtHz at tt against 377 nV/rtHz), out in power.

## Model counts slightly more charge than the circuit
Replayed with the transistors' own step sequence from the same tt run, the model's integrator ends the calibration frame 40 mV (0.26 step) above the transistors' and the sensor frame 30 mV above. Most of the difference builds up in clocks where the integrator sits 150 to 190 mV from zero. The model's calibration count reads one above the transistors' at ss_cold (88 against 87) and at ff_hot (70 against 69). Tried: a copy of the mult deck held the I integrator's nodes apart by up to 250 mV, with x at zero and at 100 mV of each sign, at tt and ff_hot. The leak stays linear (7.2 to 7.6 nS at tt, 9.9 to 10.4 nS at ff_hot), and the multiplier's gain moves by at most 0.2 %, so the extra loss is not in the multiplier's dc transfer. A copy of the integ deck at tt with the I path's two comparators clocked at 400 kHz in place of its 20 fF loads moved the same charge over an up and a down step (505 fC against 504 fC), with 3.31 pF a side against 3.24 pF and a hold time constant of 203 us against 214 us, which changes a frame by under 0.1 count, so the comparators' kick is not the cause either. The cause is not found, and the model leaves it out.

## Model bench's conversion stops at tt
The model bench runs the channel bench's own deck for its transistor conversion, and at tt it stops as the channel bench does, with 'timestep too small ... cause unrecorded' inside the calibration frame: at 71.26 us on 8da2419, as the channel bench did, and at 101.26 us on 05f91cc, after the wake-up precharge of the integrators was merged (signoff sim signoff/gwalock.toml model --corner tt, extracted core). The bench then prints the model's figures but no count_error_pct, so model_agreement fails at tt and stays in signoff/pending. Nothing in the bench was changed to avoid the stop, which is the channel's own (channel-stops). Copies of the bench's deck without xtrtol=3, run by hand, ran through on 8da2419 and read the model's counts exactly (80 and 1, 40 and 37), and so did a copy on 05f91cc.
## Flow: clock tree root over the fanout limit
The first run of flow/run with CTS_BUF_DISTANCE at 100 um routed clean and met setup and hold at both corners, but the tree builder hung all 16 leaf buffers on the root buffer (clkbuf_0_clk, sg13g2_buf_8), against the Liberty fanout limit of 8, and 6_finish.rpt listed it as the one fanout violation. The sinks span about 100 by 130 um, so at 100 um the H-tree's branches got no buffer of their own. Fix: CTS_BUF_DISTANCE of 50 um, which builds the tree from 27 buffers with no fanout violation. The slack figures moved by less than 0.1 ns.

The SDC times pd and rst_n as inputs launched on the falling clock edge, as the references are. The logic has no synchroniser on pd or on the release of rst_n, so the recovery and removal checks of the flow hold only if the chip drives both from clk.

## Channel stops traced to the strongarm's regeneration
The circuits of 6165491 are those of aaafc4d, and the tt channel run stops again at 71.26 us. A copy of its deck from `signoff sim signoff/gwalock.toml channel --corner tt --samples 4` (extracted core) was rerun with the trap library described above and every node of xafe.xchi watched. The I high comparator xafe.xchi was evaluating, 10 ns after the falling clock edge at 71.25 us, with intp_i - intn_i at 52.4 mV against vthp - vthn at 73.9 mV and the I integrator's common mode at 0.730 V (read from a copy of the same deck paused at 71.2598 us). Its decision was therefore 21.5 mV clear of the trip point, not a close one. Its SR latch held q at 0 V and qb at 1.2 V, with setp and setn at 0 V, far from its switching point.

| Step | Iteration | Nodes of xafe.xchi (tt, 71.26 us) |
|---|---|---|
| 71.25990 to 71.26160 us (1.70 ns) | 1 | outp 1.098 V, outn 1.116 V, di1 0.503 V, di2 0.447 V, both tails near 0.45 V |
| | 2 | outp 1.090 V, outn 0.992 V |
| | 3 | outp -0.205 V, outn 1.692 V, di1 -0.33 V |
| | 4 to 6 | setp -2.79 V, outp -2.4 V, taili -38.9 V, di2 -25.1 V |
| | 18 | the SR latch follows through setp and setn: q 224 V, qb -988 V, nb -818 V |
| | 100 | the step fails |
| to 71.26011 us (0.21 ns) | 1 to 18 | starts from the last iterate (q 280 V), FE_INVALID in the eval of xchi.xn2 with outp at -7.6e9 V |

At tt the nodes that run away first are the strongarm's outputs and drains. The differential outp - outn alternates in sign and grows from iterate to iterate (-18 mV, +98 mV, -1.9 V), as an implicit step does when it is near twice the time constant of a regenerating mode. The output inverter, the tails and the other comparators follow, and the SR latch is thrown only at the 18th iteration, by its inputs. The mode is the strongarm's cross-coupled pair, which regenerates at every decision. The long tails take about 10 ns to discharge di1 and di2, while outp and outn hardly move, so truncation-error control lets the step grow to 1.5 to 3 ns just as the pair turns on and its time constant falls through half the step.

The ss_cold run with -1.5 mV stopped again at 213.76 us in a copy of its deck (`signoff sim signoff/gwalock.toml channel --corner ss_cold --at vos=-1.5e-3`, extracted core). There the strongarm of the Q high comparator xafe.xchq left the rails first, on the fifth iteration of a 1.83 ns step 12.4 ns after the falling edge at 213.75 us (outp 3.69 V, outn -1.35 V, then di1, the tails and the latch's series node sa3), and xchi and xclq followed.

Tried (fourth attempt): the NOR latch was replaced by a clocked latch, a C2MOS inverter from setn (xl1 to xl4), an inverter (xl5, xl6) and a C2MOS hold inverter from q (xl7 to xl10), with every PMOS 0.3u/0.5u against off current in power-down and every NMOS 0.15u/0.13u, and two gate-only devices on setp to match the load on setn. The latch was transparent while the strongarm decided and closed on the drivers' NOR output (clkl) and its inverse, two inverters ahead of clkc, so its loop was never closed while setn moved (commit f5b02ff). The runs below are `signoff sim signoff/gwalock.toml channel --corner tt --samples 4 -j 3`, `--corner ss_cold,ff_hot --at vos=-1.5e-3,1.5e-3` (ff_hot with -1.5 mV from a copy of its deck), `--corner ss_cold,ff_hot --at vos=0` and `--corner ff_hot --at vos=1.5e-3` on that commit (extracted core, xtrtol=3), against `signoff run` on aaafc4d unless stated.

| Run | NOR latch (aaafc4d) | Clocked latch (f5b02ff) |
|---|---|---|
| tt | stopped at 71.26 us | 1.553 %, 0.358 deg, counts 80, 1, 40 and 37, 15.72 uA |
| tt sample 1 | 0.80 %, 1.16 deg | 0.321 %, 0.467 deg |
| tt sample 2 | stopped at 511.26 us | 0.408 %, 0.358 deg |
| tt sample 3 | 0.41 %, 0.30 deg | stopped at 443.76 us |
| tt sample 4 | stopped at 591.26 us | 1.553 %, 0.358 deg |
| tt, -1.5 mV | stopped at 431.26 us (make stress on c12ae26) | stopped at 183.76 us |
| tt, +1.5 mV | 2.102 %, 1.082 deg (make stress on c12ae26) | stopped at 328.76 us |
| ss_cold | 0.65 %, 0.48 deg | stopped at 56.26 us |
| ss_cold, -1.5 mV | stopped at 213.76 us | stopped at 18.76 us |
| ss_cold, +1.5 mV | 0.56 %, 0.46 deg | 0.507 %, 0.279 deg |
| ff_hot | 1.65 %, 0.07 deg | 1.652 %, 0.074 deg, 21.94 uA |
| ff_hot, -1.5 mV | stopped at 566.26 us | 1.652 %, 0.074 deg, 21.92 uA (copy of the signoff deck) |
| ff_hot, +1.5 mV | 1.65 %, 0.07 deg | 0.163 %, 0.097 deg |

The stops of the clocked latch were traced as well. At ss_cold with -1.5 mV (18.7669 us, a 2.65 ns step) and at tt with -1.5 mV (183.7631 us, a 1.65 ns step) the first nodes out of the rails were again a strongarm's, that of the I low comparator xafe.xcli. At tt its input stood at +1.2 mV against a 73.0 mV threshold, 72 mV clear, and outp and outn moved from 1.047 and 1.108 V on the first iteration to 3,554 and -868 V on the second, while its latch held q at 0 V with the loop open. Of the eleven channel runs of the sign-off the clocked latch stopped three and the NOR latch five, and of all thirteen runs in the table five against six. The traced stops of both have the same mechanism, so the change moved the stops and did not cure them. The NOR latch was restored (d4dfcf5), and xtrtol=3 stays, since the cause was not removed. Of the other rows only cmp_th and drv_pulse were run on f5b02ff, at tt (`signoff sim signoff/gwalock.toml cmp_th drv_pulse --corner tt --samples 0`): trip points of +/-73.73 mV, a latch time of 15.9 ns from the clock source and a frame reset of 69.4 ns. Power-down and wake-up were not run, since the change was not kept. A copy of the ss_cold deck with -1.5 mV of f5b02ff whose maximum step was cut from 25 ns to 0.2 ns ran past its stop to 24 us, where it was halted, which agrees with the reading but is one run.

The stress record of c12ae26 (make stress, NOR latch, xtrtol=3) has 11 of its 23 channel runs stopped (doc/channel_stress.md), against 4 of 22 on 55fe699, before the power-down and step-source changes. Why the rate rose was not found. Two of its stops were traced on copies of their decks. Seed-2 sample 20008 at tt stopped at 76.26 us in the same way, on the fourth iteration of a 1.97 ns step 12 ns after a falling edge, with the strongarms of xclq, xcli and xchq leaving the rails together (xclq's di1 at 5.6 V and outn at 4.2 V) before any latch node. Sample 20002 stopped at 157.505 us, on a 2.56 ns step across a rising clock edge that followed the pause 1.5 ns before it, and there the drivers' comparator clock left the rails first (the NOR output at -0.96 V and its inverse at 2.63 V on the second and third iterations), then the four strongarms' feet, tails and outputs, and the SR latches last. That is the kind of stop at rising edges described under the transient runs above, which the pauses had not removed.

So the stops of this netlist do not come from an SR latch held at its switching point by a slowly falling input. The step does meet the singular point of a regenerating mode, but that mode is the strongarm's own pair, in decisions 21.5 to 72 mV clear of the trip point, and a latch that only changes what follows the strongarm leaves it in place. A cure has to act on the strongarm. Its step must stay short against the pair's time constant when regeneration starts, or its outputs must move from the start of the evaluation, so that truncation-error control shortens the step before the pair turns on. Neither was tried.

Tried (fifth attempt): the strongarm's drain precharge devices xr3 and xr4 were removed, so that di1 and di2 reset to a threshold below vdd through xn1 and xn2 and the outputs start to fall as soon as the tails conduct, which should let truncation-error control shorten the step before the pair regenerates. On c02523d with only this change (`signoff sim signoff/gwalock.toml channel --corner tt` and `--corner ss_cold --at vos=-1.5e-3`, extracted core, xtrtol=3), tt ran through with the stand-in's figures (counts 80, 40 and 37, 1.553 %, 0.358 deg, 15.69 uA), and so did tt with -1.5 mV, but tt with +1.5 mV stopped at 171.26 us and ss_cold with -1.5 mV at 418.77 us instead of 213.76 us. The change moved the stops, so it was not kept.

## xtrtol=3 dropped from the channel bench
On the merged tree with the wake-up precharge, `signoff run signoff/gwalock.toml` on 37b9d74 (extracted core, channel bench with xtrtol=3) stopped six of its eleven channel runs with 'timestep too small': tt at 101.26 us, tt samples 2, 3 and 4 at 578.76, 516.26 and 718.76 us, and ss_cold with -1.5 mV and +1.5 mV at 371.26 and 276.26 us. Copies of all eleven decks of that run with only `xtrtol=3` removed, started by hand with signoff's .spiceinit, all ran through, and so did the model bench's copy of the tt deck on 05f91cc:

| Run | Real-part error | Phase error | Counts (calibration I and Q, sensor I and Q) | Supply |
|---|---|---|---|---|
| tt (model bench's copy, 05f91cc) | 1.553 % | 0.358 deg | 80, 1, 40, 37 | 15.70 uA |
| ss_cold | 0.647 % | 0.478 deg | 87, -3, 45, 39 | 11.68 uA |
| ff_hot | 1.256 % | 0.929 deg | 69, 2, 33, 33 | 21.91 uA |
| tt samples 1 to 4 | 0.408, 0.863, 2.914, 1.585 % | 1.157, 1.082, 0.446, 0.404 deg | | 15.29 to 16.63 uA |
| ss_cold, -1.5 and +1.5 mV | 0.647 and 1.748 % | 0.478 and 0.180 deg | | |
| ff_hot, -1.5 and +1.5 mV | 2.934 and 1.652 % | 0.756 and 0.074 deg | | |

The bench now keeps xtrtol at its default. This is a measured choice, not a cure: on earlier netlists runs with the default setting stopped as well (see the sections above), and make stress has not been rerun with it. A run without xtrtol=3 takes longer, about 13 minutes with five runs side by side on this machine.

## Wake-up run stopped at slow_cold_high
In make crossings at c02523d the wakeup bench at slow_cold_high (ss, 1.32 V, 0 C) stopped with 'timestep too small ... cause unrecorded' at 67.5 us, on a rising clock edge after the ready edge, so wakeup_time and wakeup_settled have no figure there (doc/corner_crossings.md). The wakeup bench has no pause before its clock edges, unlike the channel bench. The stop was not traced, and it is listed under corner-crossings in signoff/pending.

## Wake-up with the sensor at elec
The wakeup bench loaded elec with the calibration resistor alone. With the Randles sensor in its place (`--at sensor=1`, row wakeup_settled_sensor), `signoff sim signoff/gwalock.toml wakeup --corner tt,ss_cold,ff_hot --samples 0` on 7b41144 read 14.98, 43.46 and 8.48 % against 1 %, while the calibration resistor read 0.18, 0.28 and 0.16 % (extracted core). The cause was the OTA's own power-down clamp, released on the same edge as the clamps of elec and vtia, three clocks before ready. The OTA restarted from its rails with its output stage unbalanced, so its output sink pulled vtia towards vss before the first stage had pulled o1 down, and elec dipped by tens of mV. With the sensor the loop's unity-gain frequency is about 0.2 MHz, and the recovery took 13 to 30 us.

Fix, in two parts. The OTA's clamp and the clamp of vfb now follow pd, and a transmission gate on hold (xfbn, xfbp) joins vfb to elec while elec is still clamped, so the OTA wakes with the bias as a follower that holds elec at vref plus its own offset. tia_loop's third pass gives this follower 75.1 to 86.8 deg with the sensor and 2 pF at elec. With the old edges this left 2.35, 7.37 and 0.78 % with the sensor (the same command on the tree before the logic change), because at the clamp release Cf starts from zero instead of the signal level, and with 80 pF at elec the closed loop settles through a pole pair near 70 to 85 kHz that decays in 2.3 to 2.9 us. About 12 us are needed after the clamp release at ss_cold, so the clamp was then released at the second edge that sees pd low, 12.5 us before ready (the third since 9829c5f, in the section below). The OTA's start still dips elec for about 1 us at ss_cold, and the double layer then relaxes with Cdl (Rs || Rct), about 0.76 us, so the bias is now released as pd falls (pdl is pd gated by its registered copy) rather than at an edge. Hand copies of the sign-off decks at ss_cold with the sensor, which are not sign-off figures, read 4.84 % with the bias and clamp released at the first and second edges and 2.77 % at the first and third.

`signoff sim signoff/gwalock.toml wakeup --corner tt,ss_cold,ff_hot --samples 0` on 06a63f8 (extracted core) reads ready at 17.46 us and:

| pd falls | Load | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 50 ns after a rising clk edge (bench default) | calibration resistor | 0.16 % | 0.47 % | 0.13 % |
| 50 ns after a rising clk edge (bench default) | sensor | 0.12 % | 0.18 % | 0.35 % |
| at a falling clk edge, 20 us before a ref_i rise (`--at tup=106.25e-6`, ready at 16.26 us) | calibration resistor | 0.03 % | 0.15 % | 0.02 % |
| at a falling clk edge, 20 us before a ref_i rise (`--at tup=106.25e-6`, ready at 16.26 us) | sensor | 0.04 % | 0.98 % | 0.02 % |

The falling-edge phase leaves only 3.75 us between the bias release and the clamp release, against 4.95 us in the bench's default phase, and at ss_cold with the sensor it meets the limit with 0.02 % to spare. A pd that falls just before a rising edge would leave 2.5 us, which the flow's SDC excludes (pd changes after a falling edge). On hand copies at that phase and corner, the vfb clamp held through the follower phase, with the gate as drawn or at a third or a sixth of its size, an elec clamp of twice the size, and the OTA's inverting input switched from elec to vfb while held read 0.96 to 2.28 %. Only the input switch together with an elec clamp four times the size did better (0.78 %), but it read 0.19 % at tt against 0.04 %, puts a switch in the signal path and adds gate area on the clamp lines, so it was not taken.

At the falling-edge phase with the sensor, `signoff sim crossings/gwalock_crossings.toml wakeup --corner slow_cold_high,fast_hot_low --at tup=106.25e-6 --at sensor=1` on 06a63f8 reads 0.58 % at slow_cold_high, which now runs through, and 0.01 % at fast_hot_low. Two mismatch samples at tt with the sensor (`--corner tt --samples 2 --at sensor=1`) read 0.14 and 0.06 %.

In power-down both ends of the new gate sit at vclamp. A copy of the ff_hot powerdown deck of 06a63f8 without it draws 0.011 nA less from vdd and 0.010 nA less from vclamp. `signoff sim ... powerdown` reads 2.41, 1.21 and 18.50 nA, against 2.41, 1.21 and 18.49 nA from the same command on 7b41144. tia_loop, noise and startup read the same as before at the three corners, the channel at tt reads the same counts and errors (80, 1, 40 and 37, 1.553 %, 0.358 deg, 15.70 uA), and the flow's setup slack moves from 623.46 to 623.48 ns with the new path from pd to pdl.

## Wake-up with the sensor at a falling-edge pd phase
The wakeup bench released pd just after a rising clk edge, which the ports no longer allow, and the falling-edge phase had been run at one stimulus phase only (tup = 106.25 us, pd 20 us before a ref_i rise, 0.98 %). `signoff sim signoff/gwalock.toml wakeup --corner ss_cold --samples 0 --at sensor=1 --at tup=88.75e-6,92.55e-6,93.75e-6` on 7358982 (extracted core) read 1.25 % at tup = 88.75 us (pd at a falling edge 37.5 us before a ref_i rise) and 1.13 % at 93.75 us (32.5 us) against 1 %, with ready at 16.26 us. With pd 50 ns after the rising edge before the 93.75 us falling edge (tup = 92.55 us), the clamp release and ready come at the same instants but the follower phase lasts 4.96 us instead of 3.75 us, and it read 0.45 %. Row wakeup_settled_phase now judges the sensor at tup = 88.75 and 93.75 us at every corner.

Cause, from hand copies of the 88.75 and 92.55 us decks that save more nodes (not sign-off figures): at ss_cold the OTA's bias line settles about 2 us after pd falls, and its first-stage output o1 falls from vdd 1 to 2 us after pd. That start dips elec by about 4.6 mV against the clamp and moves the double layer (v(sx) - v(elec)) 12 mV off its settled waveform. The double layer then relaxes with Cdl (Rs || Rct), about 0.7 us, and was still about 1 mV off at the clamp release 3.75 us after pd (0.2 mV with the 4.96 us follower phase). The closed loop rang that out through ready: vtia was 14.9 % of its swing off 9 us after pd, crossed zero near 13.7 us and was 1.19 % off at 15 us and 1.25 % at ready.

Fix (9829c5f): the clamp is released at the third rising edge that sees pd low instead of the second, so the follower phase lasts 6.25 us with pd at a falling edge, and ready still comes five edges after the clamp release, so the closed loop keeps the 12.5 us that it needs with the sensor at ss_cold. Ready now comes 18.76 us after pd falls at a falling edge, against 20 us; pd just after a rising edge, which the ports exclude, would give about 19.96 us. pd up to 250 ns after the falling edge, which the flow's SDC allows, shortens the follower phase to 6.0 us; no wake-up run was made at that phase. The wakeup bench's default pd phase is now a falling edge 95 us before a ref_i rise (tup = 31.25 us, 5 us after the stimulus starts). The logic's testbench and mutation cases follow the new edges.

Runs on the logic of 9829c5f, extracted core (the sweeps ran in a work tree of 7358982 with the two delays of 9829c5f set in rtl/gwalock_ctrl.sv, whose logic, netlists and wakeup deck differ from 9829c5f only in comments and the deck's default tup, which --at sets):

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| ready after pd | 18.76 us | 18.76 us | 18.76 us |
| sensor, default phase (tup = 31.25 us) | 0.39 % | 0.30 % | 0.03 % |
| sensor, tup = 88.75 and 93.75 us (row wakeup_settled_phase) | 0.25 and 0.10 % | 0.34 and 0.29 % | 0.25 and 0.15 % |
| sensor, worst of twelve falling-edge phases, tup = 56.25 to 146.25 us in 10 us steps and 88.75, 93.75 us | 0.38 % (126.25 us) | 0.45 % (86.25 us) | 0.57 % (136.25 us) |
| calibration resistor, default phase | 0.28 % | 0.70 % | 0.12 % |
| calibration resistor, worst of six phases, tup = 56.25, 76.25, 88.75, 96.25, 116.25 and 136.25 us | 0.22 % | 0.28 % | 0.39 % (88.75 us) |
| calibration resistor at ss_cold, tup = 121.25 to 133.75 us in 2.5 us steps | | 0.13 to 0.73 % (0.73 % at 131.25 us) | |

Commands: `signoff sim signoff/gwalock.toml wakeup powerdown tia_loop noise startup cmfb_loop --corner tt,ss_cold,ff_hot --samples 0` on 9829c5f for the default phase and the row; `signoff sim signoff/gwalock.toml wakeup --corner tt,ss_cold,ff_hot --samples 0 --at sensor=1 --at tup=...` and `--at sensor=0 --at tup=...` for the sweeps; `signoff sim signoff/gwalock.toml wakeup --corner ss_cold --samples 0 --at sensor=0 --at tup=121.25e-6,...,133.75e-6` on 9829c5f for the last row. The figure moves by up to 0.55 % between neighbouring phases run, since ready samples the residue of the loop's ring at a different point of the stimulus, so a phase between those run could read higher than the worst given here.

With the calibration resistor at ss_cold the worst phase is set by a second effect, seen in a hand copy of the default-phase deck that saves more nodes: between the end of the integrators' precharge and the first frame no step is taken, so the integrators run free (intp_i and intn_i 0.85 and 0.46 V at ready in that copy). After the falling clk edge 1.25 us before ready, with the low sides near 0.47 V, vref sags through the bench's 10 kOhm vref source, 0.18, 0.12 and 0.06 mV low 0.25, 0.75 and 1.25 us after that edge, against at most 0.015 mV at the same points of the two clock periods before. elec follows vref, and vtia moves from 0.03 % of its swing 0.5 us before that edge to 0.64 % 0.5 us after it and 0.70 % (about 1 mV) at ready. One stimulus period later the frames hold the integrators in their window and the reference waveform has no such sag. Which device of the core pulls vref was not traced; the effect stays inside the limit at the phases run.
