# gwalock

gwalock is a lock-in ADC channel for one electrode of an electrochemical biosensor array, built as a hard macro in IHP SG13G2. It holds the electrode at 0.6 V, turns the response current to a 10 mV, 10 kHz stimulus into a voltage across 1 MOhm, multiplies that voltage by square in-phase and quadrature references, and integrates each product onto a pair of 3 pF capacitors. Every time an integrator crosses its window, a 200 fC step is removed and that path's counter moves up or down. The two counts of a 160-clock frame are the real and imaginary parts of the electrode admittance, after one complex calibration on a 100 kOhm resistor. The channel runs from one 1.2 V supply at about 15 uA.

```
                 vref                    lo_i  chop                     clk
                  |                        |    |                        |
 elec --+--[ OTA ]-+-- vtia --+--[ MULT I ]--[ CHOP ]--[ INTEG I ]--[ CMP hi, lo ]--+
        |          |          |                             ^ step I                 |
        +-[ Rf||Cf ]+         +--[ MULT Q ]--[ CHOP ]--[ INTEG Q ]--[ CMP hi, lo ]--+--[ CTRL ]-- count_i, count_q,
                                   |                        ^ step Q                        ready, valid
                                 lo_q
 istep, pd --[ BIAS: beta multiplier, start-up, power-down, references ]-- every block
```

## Results

The multiplier-and-integrator core is drawn (layout/gwalock_core.py, 198.4 by 69.95 um, 13,878 um2) and is simulated from its extracted netlist (capacitance only) in every bench of signoff/gwalock.toml that instantiates it; the other blocks are schematics with estimated wire loads. The runs use ngspice 45 with the kit's typical, slow-cold (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast-hot (ff, 1.32 V, 70 C, bcs) corners. Unless the source column says otherwise, every figure below comes from one run of `signoff run signoff/gwalock.toml` on the sources of commit aaafc4d on 2026-12-24 (SIGNOFF FAIL before its stops were listed in signoff/pending, 1431 s of spec runs), and the core's step from `signoff run signoff/core.toml` on the same sources (SIGNOFF PASS). The clean-clone run of .ci/run on commit 500ca8b (SIGNOFF OPEN, 1488 s) gave the same figures and the same stops. A missed row, and a row whose run stopped, is also listed in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Real-part admittance error (function_tt, function, real_error) | at most 5 % | no figure (run stopped at 71.26 us) | 0.65 % | 1.65 % | extracted core, signoff run |
| Admittance phase error | at most 3 deg | no figure (run stopped) | 0.48 deg | 0.07 deg | extracted core, signoff run |
| Real-part error, 4 mismatch samples at tt | at most 5 % | samples 1 and 3 read 0.80 and 0.41 %, samples 2 and 4 stopped | | | extracted core, signoff run |
| Phase error, 4 mismatch samples at tt | at most 3 deg | samples 1 and 3 read 1.16 and 0.30 deg | | | extracted core, signoff run |
| Input-referred noise at 10 kHz | at most 1 pA/rtHz | 0.60 | 0.55 | 0.70 | .noise, extracted core, signoff run |
| TIA phase margin with the sensor | at least 55 deg | 99.0 | 104.5 | 85.9 | schematic, signoff run |
| TIA phase margin with the calibration resistor | | 76.0 | 82.3 | 64.5 | schematic, signoff run |
| OTA DC gain and GBW with Rf and the sensor | | 101.9 dB, 9.94 MHz | 101.8 dB, 9.17 MHz | 95.7 dB, 9.39 MHz | schematic, signoff run |
| Integrator common-mode loop phase margin | at least 55 deg | 85.7 | 89.6 | 83.7 | extracted core, loop broken between the core's cmo_i and pg_i, signoff run |
| Integrator hold time constant (integrator_hold, own row) | at least 130 us | 214.1 | 279.8 | 168.7 | extracted core, signoff run |
| Supply current while converting | at most 25 uA at tt | no figure (run stopped); 15.70 uA in the same deck without xtrtol=3 | 11.68 uA | 21.92 uA | extracted core, signoff run |
| Power-down current | at most 20 nA at ff_hot | 2.43 nA | 1.20 nA | 18.27 nA | extracted core, signoff run at ff_hot; tt and ss_cold from `signoff sim ... powerdown` of d4bea7f |
| Power-down release to ready | at most 20 us | 17.46 | 17.46 | 17.46 | extracted core, signoff run |
| TIA output at ready against its settled swing | at most 1 % | 0.10 % | 0.58 % | 0.15 % | extracted core, signoff run |
| Bias start-up after a supply ramp | at most 20 us | 0 | 0.30 | 0 | schematic, signoff run |
| Logic testbench failures and unknown outputs | 0 | 0 and 0 | | | Icarus, signoff run |
| Model against transistors, sensor count_i (model_agreement) | at most 3 % | no figure (conversion stopped at 101.26 us); 0 % (40 and 40) from the same deck without xtrtol=3, run by hand | 0 % (45 and 45) | 0 % (34 and 34) | model and extracted core, `signoff sim signoff/gwalock.toml model` of 05f91cc (doc/model.md) |
| Input noise at 10 kHz, the model's sum of block .noise | | 0.597 | 0.554 | 0.700 | model, `signoff sim ... model` of 05f91cc |
| Core step for one 80 nA, 2.5 us pulse (signoff/core.toml) | 100 to 170 mV | 138.7 | 124.0 | 156.7 | extracted core, signoff run of core.toml |
| Counts: calibration resistor, sensor I and Q | | no figure | 87, 45, 39 | 69, 34, 33 | extracted core, signoff run |
| Real-part error with 1.5 mV forced at elec, -1.5 and +1.5 mV (offset_real_error, own row) | at most 5 % | | stopped and 0.56 % | stopped and 1.65 % | extracted core, signoff run |
| Phase error with 1.5 mV forced at elec (offset_phase_error, own row) | at most 3 deg | | stopped and 0.46 deg | stopped and 0.07 deg | extracted core, signoff run |
| I/Q gain mismatch, 10 samples (stretch) | at most 1 % | 0.20 to 3.99 % | | | extracted core, signoff run |
| Usable input range, I path (residue-corrected within 1 % of full scale) | | 1.25 times full scale | at least 0.3 (run stopped) | at least 0.15 (run stopped) | extracted core, make transfer runs of 3e69780 (doc/transfer.md) |
| Offset of the transfer line from 0.15 to 1 times full scale, I and Q | 0.15 count (budget) | 0.20 and -0.07 count | no fit (runs stopped) | no fit (runs stopped) | extracted core, make transfer runs of 3e69780 (doc/transfer.md) |

Five of the eleven channel runs of that sign-off stop with 'timestep too small': tt at 71.26 us, tt samples 2 and 4 at 511.26 and 591.26 us, ss_cold with -1.5 mV at 213.76 us and ff_hot with -1.5 mV at 566.26 us. In the two ff_hot stops of the last landing, which were traced, Newton throws a comparator's SR latch out of the rails in one update while it flips, and a PSP103 junction term then returns a NaN from which no retry recovers (doc/notes.md). On this netlist the tt stop and the ss_cold stop with -1.5 mV were traced, and there the first nodes to leave the rails belong to a comparator's strongarm as its cross-coupled pair starts to regenerate, on a step of 1.7 to 1.8 ns, while the SR latch is thrown only later through its inputs. A clocked output latch that is open while the strongarm decides moved the stops without curing them and was not kept. The channel bench runs with xtrtol=3, a mitigation that is not a cure, and doc/channel_stress.md records its stop rate (make stress on c12ae26, outside CI, 11 of 23 runs stopped). The same tt deck without xtrtol=3 ran through and read 1.55 % and 0.36 deg, with counts 80, 40 and 37. Each stopped row is listed in signoff/pending with a stand-in figure from the same deck with one stated change. The model bench runs the channel bench's deck for its transistor conversion, and at tt it stops too (at 101.26 us on 05f91cc, with the wake-up precharge merged, and at 71.26 us before it), so it prints no count_error_pct there.

The calibration resistor counts about 80 at tt, against 92 in the plan; doc/notes.md explains the common factor, which the calibration removes. One count of the sensor's I count is about 2.5 % of its real part. The channel bench ramps the supply up from 0 V and pauses its transient before every rising clock edge to get past stops of ngspice (doc/notes.md). A bias start-up of 0 means that the bias current had passed 90 % of its final value before the supply reached 90 %. doc/corner_crossings.md holds the runs at the crossing corners, made outside CI before the latest power-down and step-source changes.

Supply current is taken over the sensor frame with the step reference included, so it is larger at ff_hot, where the bias currents track rhigh. The noise figure is a .noise estimate with the choppers held static, since ngspice has no periodic noise analysis. Beyond its usable range the count falls short of the line through zero and the calibration count, with no flag (1.5 times full scale reads 2.5 counts low at tt), so inputs above full scale must be kept out by the sensor's design.

`make flow` (flow/run, the flow bench) takes the control logic through the kit's stock OpenROAD flow in about 2 minutes on two cores, and times the routed block at the slow and fast Liberty corners with a 5 % derate. The run of `signoff sim signoff/gwalock.toml flow` on commit 65fcecc (87 s) read a worst setup slack of 623.46 ns (slow corner, an output against its quarter-period budget), a worst hold slack of 0.1721 ns (fast corner) and 0 violations after detailed routing.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: OTA, TIA, multiplier, integrator, matched core, comparator, bias, drivers, analog top |
| rtl/gwalock_ctrl.sv | control logic: frame, counters, lo and chop, steps, wake-up |
| rtl/gwalock_ctrl_bench.sv | the logic with one input and one output vector, for d_cosim |
| rtl/tb/ctrl_tb.sv | self-checking testbench of the logic around a model of both paths, and the reset test (`make logic`) |
| benches/ | ngspice decks, one a bench; channel_post.py computes the admittance errors |
| gwalock/calibration.py | single complex calibration and error arithmetic |
| gwalock/stress.py | writer of the channel's stress record |
| gwalock/model.py | numpy and scipy model of the channel's counts, errors and noise |
| gwalock/model_records.py | writer of the model's records (doc/model_records.md) |
| benches/model/ | the model bench: block decks and the command that runs them, the model and one transistor conversion |
| gwalock/flow_figures.py | reader of the flow's slack and route reports |
| flow/ | script, configuration and SDC that take the control logic through the stock OpenROAD flow |
| tests/ | pytest tests, their cases, and the fault patches under tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | klayout.db scripts that draw the matched core and plot it |
| crossings/ | the crossing corners run outside CI, and the writer of their table |
| records/ | records too long for CI (count against input amplitude), their configuration and the writer of their tables |
| doc/ | design notes, the design review table, the corner crossings, the transfer record, the model and its records, and the core's layout plot |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) | analog blocks and switch drivers |
| elec | analog in | 0.6 V | electrode, the TIA's summing node |
| vref | analog in | 0.6 V | electrode potential, gate loads only |
| vclamp | analog in | 0.6 V, low impedance | power-down clamp of elec and the TIA output |
| istep | analog in | 80 nA into the pin | charge-step reference, opened in power-down |
| clk | digital in | 400 kHz | conversion clock |
| ref_i, ref_q | digital in | 10 kHz | square references, ref_q 10 clocks behind ref_i |
| pd | digital in | 1 = down | power-down |
| rst_n | digital in | 0 = reset | logic reset |
| ready | digital out | | awake and converting |
| valid | digital out | one clock | new counts on count_i and count_q |
| count_i, count_q | digital out | 9 bits, two's complement | counts of the last frame |

The admittance is proportional to count_i + j count_q: a resistor alone gives a positive count_i and a capacitor alone a positive count_q.

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout 0.30 with the IHP SG13G2 kit under PDK_ROOT, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command, which is installed on the machines this project runs on. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

On a fresh machine, one command runs the main job, a conversion of the calibration resistor and the sensor at typical, which prints the counts and errors:

    make channel

and one runs the tests that CI runs, the pytest suite and `signoff run` whole on each configuration in signoff/:

    make test

Both build the logic from source and make their Python environment in build/venv first, and `make test` draws the core into build/gds/gwalock_core.gds with KLayout (`make layout`). The GDS is never committed. `.ci/run` installs the system packages and then runs `make test`.

Five targets are not part of CI. `make doc/gwalock_core.png` redraws the layout plot, and `make crossings` runs every bench once at the four crossing corners of crossings/gwalock_crossings.toml and writes doc/corner_crossings.md (about 40 minutes on four cores). `make stress` runs the channel at the sign-off corners, with the forced offsets, on ten mismatch samples under a second seed and at the crossing corners, and writes doc/channel_stress.md with every run's outcome (about 80 minutes on three cores). `make transfer` converts ten frames on stepped resistors for each path at the three sign-off corners and writes doc/transfer.md (about 65 minutes a run at tt, six runs). `make model-records` runs the model bench at the three sign-off corners (about 17 minutes a corner, two at a time) and writes doc/model_records.md from each corner's parameters: the sensor's phase against the frame, the real-part error over Rct and Cdl, the overload at twice full scale and the spread over 100 draws of the block parameters (`MODEL_SIM=0 MODEL_RUNS=...` reuses earlier runs).
