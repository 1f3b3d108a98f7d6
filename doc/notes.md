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

## Multiplier headroom (DR-7)
Operating points of the first cut, core alone with bench bias (benches/cmfb_loop.spice, reset closed, zero input):

| Corner | vcm | Output common mode | Offset from vcm |
|---|---|---|---|
| tt | 0.720 V | 0.697 V | -22.6 mV |
| ss_cold | 0.648 V | 0.606 V | -42.1 mV |
| ff_hot | 0.792 V | 0.781 V | -10.8 mV |

The drain-source margins of the pair, quad and tails at ss_cold and ff_hot have not been tabulated yet.
