# Design notes

Design failures met while building the first cut, with cause and fix. Figures are from the schematic, in the named bench and corner.

## Multiplier common mode ran away
The CMFB tails first carried 0.25 uA each, so the 5x loads asked for 1.25 uA per side against 0.25 uA of tail. The output common mode rose to 0.78 V and the integrators drifted by 37 nA of common-mode current. Fix: CMFB tails of 0.4u/8u (0.05 uA each), so the diode's 0.05 uA sets 0.25 uA in each load.

## Multiplier transresistance too high
With 4 x rhigh w=0.5u l=80u of degeneration the small-signal transresistance measured 1.55 MOhm, because the pair's 2/gm is about 0.68 MOhm with body effect. That would give about 82 counts for the calibration resistor instead of 92. Fix: l=65u per segment (0.71 MOhm). Measured at 100 mV input: 73.8 nA per side at tt (1.36 MOhm), 56 nA at ss_cold and 100 nA at ff_hot, which tracks rhigh as Rf does.

## Integrator holds its charge for only about 65 us
benches/iq_gain.spice at tt shows the differential integrator voltage after one step decaying at 2.1 mV/us from 137 mV, a time constant near 65 us, against at least 5 frames (2 ms) in the budget. The cause is the output resistance of the uncascoded PMOS loads (2u/8u at 0.25 uA) and the switches on the integrator nodes. Not fixed yet: cascoded loads or longer loads are the next step, and the channel bench will show what the loss costs.

## Step size
benches/iq_gain.spice at tt: an up step moves the differential by -143.4 mV and a down step by +139.0 mV, against 133 mV planned. The 30 fF of wire and comparator load and the step source's output resistance account for part of it. The up and down steps use the same current sources, so the calibration absorbs the common part.

## Multiplier headroom
benches/headroom.spice takes the operating point of the whole analog top with the clamp released, lo = 0 (xqa and xqb conduct) and chop = 0 (xka and xkb conduct). Three inputs are taken: zero, and an electrode current of 100 nA of either sign, which puts vtia at the corner's full-scale swing above or below vref. With the switches static the integrators have no DC path, so each case is centred within 2 mV by a bisection. At zero input it moves the stimulus level, as the noise bench does. With an input it moves a bench current source between the I integrator nodes (ibal), which stands in for the average step current. The margin is vds minus vdsat (vdss of the PSP model), or vds minus 4 kT/q for a device below threshold.

The table below is from the schematic, made with `signoff sim signoff/gwalock.toml headroom --corner ss_cold` and `--corner ff_hot`. The run at tt was also made.

| Corner | 4 kT/q | vcm | Integrator common mode | vtia offset at full scale | Product current at full scale |
|---|---|---|---|---|---|
| tt | 102.8 mV | 719.7 mV | 697.2 mV | +99.9 / -100.0 mV | 77.0 / 76.6 nA |
| ss_cold | 94.2 mV | 647.8 mV | 605.2 mV | +132.2 / -132.2 mV | 79.3 / 78.6 nA |
| ff_hot | 118.3 mV | 791.6 mV | 779.2 mV | +67.6 / -67.6 mV | 70.6 / 70.3 nA |

Each device is shown at the input that leaves it the least margin, marked (+) for vtia above vref, (-) below and (0) at zero input. Voltages are in mV, and ref is vdsat or, where marked, 4 kT/q.

| Device | Role | ss_cold vds | ss_cold ref | ss_cold margin | ff_hot vds | ff_hot ref | ff_hot margin | Mark |
|---|---|---|---|---|---|---|---|---|
| xma | pair | 298 (+) | 94 (4 kT/q) | 203 | 393 (+) | 135 | 258 |  |
| xmb | pair | 200 (+) | 111 | 89 | 350 (+) | 142 | 207 | ss_cold under 4 kT/q |
| xta | tail | 276 (-) | 114 | 162 | 366 (-) | 153 | 213 |  |
| xtb | tail | 193 (-) | 114 | 78 | 327 (-) | 153 | 174 | ss_cold under 4 kT/q |
| xqa | quad, on | 7 (+) | 124 | -117 | 3 (+) | 247 | -244 | negative at both |
| xqb | quad, on | 4 (+) | 119 | -115 | 3 (-) | 246 | -243 | negative at both |
| xqc | quad, off | 5 (+) | 94 (4 kT/q) | -89 | 1 (+) | 118 (4 kT/q) | -117 | negative at both |
| xqd | quad, off | 6 (-) | 94 (4 kT/q) | -89 | 1 (-) | 118 (4 kT/q) | -118 | negative at both |
| xla | load | 467 (-) | 144 | 324 | 539 (-) | 198 | 341 |  |
| xlb | load | 474 (+) | 146 | 328 | 540 (+) | 199 | 341 |  |
| xtc1 | CMFB tail | 366 | 111 | 255 | 613 | 160 | 453 |  |
| xtc2 | CMFB tail | 367 | 111 | 256 | 614 | 160 | 454 |  |
| xc1 | CMFB pair, output side | 710 (-) | 94 (4 kT/q) | 616 | 705 (-) | 118 (4 kT/q) | 586 |  |
| xc3 | CMFB pair, output side | 712 (+) | 94 (4 kT/q) | 618 | 705 (+) | 118 (4 kT/q) | 587 |  |
| xc2 | CMFB pair, vcm side | 198 (+) | 94 (4 kT/q) | 104 | 262 (-) | 118 (4 kT/q) | 144 |  |
| xc4 | CMFB pair, vcm side | 196 (+) | 94 (4 kT/q) | 102 | 261 (+) | 118 (4 kT/q) | 143 |  |
| xpd | CMFB diode | 512 | 142 | 370 | 442 | 205 | 238 |  |
| xpb | bias diode | 499 | 137 | 362 | 417 | 184 | 232 |  |
| xpm | bias mirror | 791 | 137 | 654 | 1108 | 184 | 924 |  |
| xnb | bias diode | 289 | 114 | 174 | 212 | 153 | 59 | ff_hot under 4 kT/q |
| xka | output chopper, on | 4 (-) | 150 | -147 | 1 (-) | 354 | -353 | negative at both |
| xkb | output chopper, on | 0 (0) | 146 | -146 | 0 (0) | 353 | -353 | negative at both |
| xkc | output chopper, off | 0 (0) | 94 (4 kT/q) | -94 | 0 (0) | 118 (4 kT/q) | -118 | negative at both |
| xkd | output chopper, off | 0 (0) | 94 (4 kT/q) | -94 | 0 (0) | 118 (4 kT/q) | -118 | negative at both |

Every device marked negative is a switch. The on devices of the quad and the output chopper sit in triode by design with at most 7 mV across them, and the off devices carry no current. Note that the quad's on devices have only 46 to 67 mV of overdrive at ss_cold, so they are far from acting as a cascode for the pair.

Three devices fall under 4 kT/q of margin:
- xmb at ss_cold with vtia 132 mV above vref has 200 mV across it against 111 mV of vdsat, 89 mV of margin. Its vds is still 8.5 kT/q, so the drains keep the planned 4 kT/q above the sources.
- xtb at ss_cold with vtia 132 mV below vref has 193 mV across it against 114 mV of vdsat, 78 mV of margin. Its vds is 8.2 kT/q, above the planned 4.5 kT/q.
- xnb at ff_hot has 59 mV of margin, but it is diode connected and can't leave saturation.

At tt no device apart from the switches is under 4 kT/q. At ff_hot, where vtia reaches 0.668 V, the pair keeps at least 350 mV between drain and source, so the case that set vcm_int at 0.6 vdd holds. The tightest devices are xmb and its tail xtb at ss_cold, where the integrator common mode sits 43 mV below vcm.

## Channel bench read its frames in reverse
The first channel run at tt gave count_i 76 and count_q 0 for the "sensor" and 38 and 35 for the "calibration resistor". The bench's switch models are closed when their control is low (swoff) and open when it is high (swon), so the calibration resistor is connected first and the sensor second, while the bench labelled them the other way round. Fix: the first frame is read as the calibration frame and the second as the sensor's, and the supply current is averaged over the second frame. The sensor is switched in at a zero crossing of the stimulus, where its double layer needs no charge.

## Full-scale count below the plan
signoff sim channel at tt reads 76 counts for the calibration resistor and 38 and 35 for the sensor, against 92, 46 and 42 in the plan, and 66, 32 and 32 at ff_hot. All three fall by the same factor, so the single complex calibration removes it: the real-part error is 0.41 % at tt. Two causes add up. The step is about 7 % larger than planned (iq_gain: -143 and +139 mV against 133 mV), and with a rectified input the integrator sits near its upper threshold, where the 65 us leak of the uncascoded loads returns charge continuously. The leak is listed in signoff/pending (integrator-leak).

## Integrator swing beyond the plan
The same run shows the integrator nodes between 0.54 and 0.83 V at tt (0.62 to 0.92 V at ff_hot), about +/-130 mV around their mean against +/-100 mV planned. A decision taken at a falling edge moves charge only during the next full clock, so at full scale the differential reaches the threshold plus nearly two clocks of signal before a step lands. It is listed in signoff/pending (integrator-swing) with the headroom table.

## Transient runs stopped with 'timestep too small'
The whole channel stopped with 'timestep too small' at some clock edges, at ss_cold, ff_hot and in two of the four mismatch samples, while tt ran through. Each case repeats exactly, so every experiment below was a copy of the signoff deck of one failing run, started by hand. Two kinds of stop were seen.

- Most stops fall exactly on a rising clock edge (77.5, 272.5, 505.0, 542.5, 625.0 us), with 'cause unrecorded'. At each of them the logic changes an output about 15 ns later, but the stop comes on the first step after the edge's breakpoint. Tolerances, the gear method, gmin, shunts, a larger d_cosim delay, ideal resistors in place of rhigh and rppd, and a logic whose co-simulator never loaded all left stops of this kind. Pausing the run 90 ps before such an edge with `stop when` and resuming it let the run pass that edge, and a copy paused before 77.5 us and 272.5 us ran to the end. Why a pause helps is not known; resuming sets up the analysis again.
- A few stops fall 10 to 14 ns after a falling edge, while the four comparators regenerate and their latches flip. Breakpoints every 2 ns through that window made them more frequent (three stops in six runs), so they are not a matter of step size.

Two more things were seen on the way. With a clock that has no breakpoints (a sine through two inverters), ngspice stepped over whole clock edges in one 50 to 200 ns step and the SR latch's series nodes reached -1.9 V, so between breakpoints the truncation error control does not follow these edges. Also, in two of the copies d_cosim printed 'XSPICE time is behind vtime' after a rejected step, as its code model can't abandon a time step.

Fix: the channel bench pauses and resumes 1.5 ns before every rising clock edge, with a zero-load pulse source placing a breakpoint there, and steps at most 25 ns. The d_cosim output delay stays at 10 ns, about a register and buffer at the slow corner. The comparator, driver and bias blocks got 1 fF of diffusion and wire on their internal series nodes. On copies of the seven channel runs of the sign-off (three corners and four samples), the pauses alone left one stop in the six runs tried, the pauses with the capacitors one in seven, the 25 ns step alone one in seven (ff_hot at 505.0 us), and all three together none. A 50 ns step with the pauses and capacitors left two in seven. The sign-off run of .ci/run in a fresh clone then ran all seven through. The 25 ns step makes the run at tt about 90 s longer (372 s against 283 s in two batches of seven runs side by side). Alone on one thread the run at tt took 359 s of ngspice (360 s for `make channel` with its set-up), just inside the 6 minutes allowed.

## XSPICE slows the channel bench
With a d_cosim instance present, ngspice cuts trtol to 1, and the channel bench took 6 to 8 minutes at tt. xtrtol=3 brings it to about 4.5 minutes and moved one count by one. xtrtol=7 let the Icarus shim see time run backwards after a rejected step, and the run hung.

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

## Power-down current over the limit at ff_hot
The powerdown bench (signoff run, schematic) reads 67.6 nA at ff_hot against 20 nA. Splitting the supplies in a copy of the analog top gave comparators 25 nA (the SR latch's series PMOS with their minimum-length NMOS off, and the precharge devices), drivers 22 nA (mostly the clamp driver's PMOS and the step drivers' PMOS), core 17 nA (in each integrator both idle pull-ups are closed in power-down, so the step sink has 1.32 V across it), TIA 2.5 nA and bias 1.2 nA. Not fixed yet: the next steps are to open one idle pull-up of each step sink in power-down, and stack or lengthen the off devices of the drivers and latches. It is listed in signoff/pending.

## Comparators kick the reference lines
A copy of the ss_cold channel run with every node saved shows vthp, vthn and vcm moving together by about 50 mV at every clock edge: up by about 55 mV as the comparators start to precharge and down by about 45 mV as they start to evaluate, settling back in about 1.5 us. The eight threshold devices (6u/1u) couple the swing of their drains into the 1.5 pF holds, and vcm follows through the reference string. Between 500 and 542 us each line spans about 75 mV peak to peak, while their difference spans 63 to 79 mV (nominal 70 mV there), so the trip points move by several mV and the integrators' common-mode reference is disturbed at every clock. Not fixed yet: larger holds slow the wake-up, so the options are a lower-impedance string, a buffer, or smaller threshold devices with less offset margin. It is listed in signoff/pending (reference-kick).

