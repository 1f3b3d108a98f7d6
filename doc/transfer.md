# Count against input amplitude

benches/transfer.spice converts ten frames in one run on the extracted core: the 100 kOhm calibration resistor, the electrode open, then resistors from 0.15 to 2 times full scale (100 nA amplitude from the 10 mV stimulus). The I pass runs the stimulus in phase with ref_i, the Q pass 10 clocks later, in phase with ref_q, and each path is judged against its own calibration count. The corrected count is the count of steps moved (the count less the frame's last decision, whose charge is still on the integrator) plus the integrator's differential 5 ns before the reset, divided by the step that iq_gain measures at the same corner (the up step for a positive residue, the down step for a negative one). The Q pass's stimulus lags ref_i by a quarter period, so its counts are negative. They are given negated, after the correction, and marked so under Frames.

Each deviation is taken from the line through zero and the calibration frame's count of the same kind. The offset is that of a straight line fitted to the corrected counts from 0.15 to 1 times full scale. The usable range is the largest input up to which every corrected reading stays within 1 % of the full-scale count of its line. The tables are written by records/transfer.py.

## Summary

| Corner | Path | Calibration count (raw, corrected) | Fitted slope (count/nA) | Offset (count) | Usable range | Frames | Run |
|---|---|---|---|---|---|---|---|
| tt | I | 80, 79.79 | 0.7966 | 0.20 | 1.25 FS (fails at 1.50 FS) | 9 of 10 (stopped at 3728.76 us) | signoff sim records/gwalock_records.toml transfer --corner tt --at lag=0 at 3e69780 |
| tt | Q | 79, 79.40 | 0.7954 | -0.07 | at least 1.00 FS (no frame beyond) | 7 of 10 (ended at 2832.00 us), negated | the deck of signoff sim records/gwalock_records.toml transfer --corner tt --at lag=10 at 3e69780, run by hand with seven frames |
| ss_cold | I | 87, 86.86 | none | none | at least 0.30 FS (no frame beyond) | 4 of 10 (stopped at 2011.26 us) | the deck of signoff sim records/gwalock_records.toml transfer --corner ss_cold --at lag=0 at 3e69780, run by hand with seven frames and xtrtol=3 |
| ss_cold | Q | not run | | | | 0 of 10 | |
| ff_hot | I | 69, 69.09 | none | none | at least 0.15 FS (no frame beyond) | 3 of 10 (stopped at 1620.00 us) | the deck of signoff sim records/gwalock_records.toml transfer --corner ff_hot --at lag=0 at 3e69780, run by hand with seven frames and xtrtol=3 |
| ff_hot | Q | not run | | | | 0 of 10 | |

Steps from signoff sim signoff/gwalock.toml iq_gain --corner tt,ss_cold,ff_hot at 3e69780.

## tt, I path

Run: signoff sim records/gwalock_records.toml transfer --corner tt --at lag=0 at 3e69780. Steps -138.73 mV up and 140.17 mV down.

| Resistor | Input (FS) | Count | Deviation | Last decision | Residue (mV) | Corrected | Deviation | TIA demodulated (mV) |
|---|---|---|---|---|---|---|---|---|
| 100k (calibration) | 1.00 | 80 | 0.00 | +0 | -29.2 | 79.79 | 0.00 | 63.450 |
| open | 0.00 | 0 | 0.00 | +0 | -0.4 | 0.00 | 0.00 | -0.006 |
| 666.7k | 0.15 | 12 | 0.00 | +0 | -12.6 | 11.91 | -0.06 | 9.523 |
| 333k | 0.30 | 24 | -0.02 | +0 | 7.9 | 24.06 | 0.10 | 19.064 |
| 200k | 0.50 | 40 | 0.00 | +0 | 10.5 | 40.08 | 0.18 | 31.737 |
| 133.3k | 0.75 | 60 | -0.02 | +0 | 5.1 | 60.04 | 0.18 | 47.609 |
| 100k | 1.00 | 80 | 0.00 | +0 | -29.0 | 79.79 | 0.00 | 63.451 |
| 80k | 1.25 | 99 | -1.00 | +0 | -0.6 | 99.00 | -0.74 | 79.299 |
| 66.7k | 1.50 | 117 | -2.94 | +0 | 15.1 | 117.11 | -2.52 | 95.088 |
| 50k | 2.00 | no frame | | | | | | |

## tt, Q path

Run: the deck of signoff sim records/gwalock_records.toml transfer --corner tt --at lag=10 at 3e69780, run by hand with seven frames. Steps -138.71 mV up and 140.15 mV down.

| Resistor | Input (FS) | Count | Deviation | Last decision | Residue (mV) | Corrected | Deviation | TIA demodulated (mV) |
|---|---|---|---|---|---|---|---|---|
| 100k (calibration) | 1.00 | 79 | 0.00 | +0 | -56.7 | 79.40 | 0.00 | 63.448 |
| open | 0.00 | 0 | 0.00 | +0 | -2.5 | 0.02 | 0.02 | 0.262 |
| 666.7k | 0.15 | 12 | 0.15 | +0 | 9.8 | 11.93 | 0.02 | 9.482 |
| 333k | 0.30 | 24 | 0.28 | -1 | -107.2 | 23.77 | -0.08 | 19.023 |
| 200k | 0.50 | 40 | 0.50 | +0 | 38.3 | 39.72 | 0.02 | 31.681 |
| 133.3k | 0.75 | 60 | 0.74 | -1 | -101.3 | 59.72 | 0.15 | 47.535 |
| 100k | 1.00 | 79 | 0.00 | +0 | -55.7 | 79.40 | -0.01 | 63.373 |
| 80k | 1.25 | no frame | | | | | | |
| 66.7k | 1.50 | no frame | | | | | | |
| 50k | 2.00 | no frame | | | | | | |

## ss_cold, I path

Run: the deck of signoff sim records/gwalock_records.toml transfer --corner ss_cold --at lag=0 at 3e69780, run by hand with seven frames and xtrtol=3. Steps -124.04 mV up and 125.75 mV down.

| Resistor | Input (FS) | Count | Deviation | Last decision | Residue (mV) | Corrected | Deviation | TIA demodulated (mV) |
|---|---|---|---|---|---|---|---|---|
| 100k (calibration) | 1.00 | 87 | 0.00 | +0 | -17.8 | 86.86 | 0.00 | 83.623 |
| open | 0.00 | 0 | 0.00 | +0 | -2.6 | -0.02 | -0.02 | -0.022 |
| 666.7k | 0.15 | 13 | -0.05 | +0 | 25.8 | 13.21 | 0.18 | 12.571 |
| 333k | 0.30 | 26 | -0.13 | +0 | 45.6 | 26.37 | 0.28 | 25.158 |
| 200k | 0.50 | no frame | | | | | | |
| 133.3k | 0.75 | no frame | | | | | | |
| 100k | 1.00 | no frame | | | | | | |
| 80k | 1.25 | no frame | | | | | | |
| 66.7k | 1.50 | no frame | | | | | | |
| 50k | 2.00 | no frame | | | | | | |

## ff_hot, I path

Run: the deck of signoff sim records/gwalock_records.toml transfer --corner ff_hot --at lag=0 at 3e69780, run by hand with seven frames and xtrtol=3. Steps -156.75 mV up and 157.79 mV down.

| Resistor | Input (FS) | Count | Deviation | Last decision | Residue (mV) | Corrected | Deviation | TIA demodulated (mV) |
|---|---|---|---|---|---|---|---|---|
| 100k (calibration) | 1.00 | 69 | 0.00 | +0 | 14.3 | 69.09 | 0.00 | 42.939 |
| open | 0.00 | 0 | 0.00 | +0 | 5.7 | 0.04 | 0.04 | -0.001 |
| 666.7k | 0.15 | 10 | -0.35 | +0 | 64.3 | 10.41 | 0.05 | 6.443 |
| 333k | 0.30 | no frame | | | | | | |
| 200k | 0.50 | no frame | | | | | | |
| 133.3k | 0.75 | no frame | | | | | | |
| 100k | 1.00 | no frame | | | | | | |
| 80k | 1.25 | no frame | | | | | | |
| 66.7k | 1.50 | no frame | | | | | | |
| 50k | 2.00 | no frame | | | | | | |

## Runs that did not finish

- tt I: ngspice stopped at 3728.76 us, after 9 frames
- tt Q: run ended after 7 frames
- ss_cold I: ngspice stopped at 2011.26 us, after 4 frames
- ss_cold Q: not run
- ff_hot I: ngspice stopped at 1620.00 us, after 3 frames
- ff_hot Q: not run
