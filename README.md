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

doc/datasheet.md gives every figure of the specification at tt, ss_cold and ff_hot with its margin, the run that made it and whether it comes from the model, the schematic or the extracted core. The multiplier-and-integrator core is drawn (layout/gwalock_core.py, 198.4 by 69.95 um, 13,878 um2) and is simulated from its extracted netlist in every bench that instantiates it. The other blocks are schematics with estimated wire loads.

The clean-clone run of .ci/run on a37aa18 (2256 s) gives SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/gwalock.toml, where every binding row that has a figure meets its limit except model_agreement, which signoff/pending lists, and both planted faults are caught. The stretch row on I/Q gain mismatch reads 0.20 to 3.99 % over ten samples against 1 %. On the extracted core the channel reads a real-part error of 1.55 % at tt, 0.65 % at ss_cold and 1.26 % at ff_hot against 5 %, at most 2.93 % over the mismatch samples and forced offsets, and a phase error of at most 1.05 deg against 3. Noise is at most 0.70 pA/rtHz, the TIA's phase margin at least 85.9 deg, the supply 15.62 uA at tt, and the power-down current, the sum drawn from vdd, vclamp, vref and istep, 15.32 nA at ff_hot against 20. Ready comes 18.76 us after pd falls at a falling clk edge, against 20. At ready the TIA output is within 0.57 % of its settled swing with the Randles sensor and 0.73 % with the calibration resistor, against 1 %, the worst over the pd phases run across one stimulus period at the three corners (the rows, and `signoff sim` sweeps on the logic of 9829c5f in doc/notes.md). The model agrees with the transistors' sensor count to 0 % at tt and ss_cold, and misses at ff_hot by one count (34 against 33, 3.03 % against 3 %). signoff/core.toml passes DRC, LVS and the core's step.

All eleven channel runs of that CI run went through, but ngspice's transient can stop with 'timestep too small' on this channel. In the traced stops one Newton update throws a comparator's strongarm out of the rails as its cross-coupled pair starts to regenerate, and a NaN from the PSP103 model then defeats every retry (doc/notes.md). Five changes to the circuit and options moved the stops without removing them, and on earlier netlists the present options stopped runs too, so doc/channel_stress.md records the stop rate and signoff/pending keeps the item open.

The calibration resistor counts about 80 at tt, against 92 in the plan. doc/notes.md and doc/model.md explain this common factor, which the calibration removes. Beyond 1.25 times full scale at tt the count falls short of the line through zero and the calibration count with no flag, so inputs above full scale must be kept out by the sensor's design.

`make flow` (flow/run, the flow bench) takes the control logic through the kit's stock OpenROAD flow in about 2 minutes on two cores, and times the routed block at the slow and fast Liberty corners with a 5 % derate (setup slack 623.56 ns on a37aa18, hold slack 0.174 ns, no route violation).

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
| gwalock/plots.py | writer of the datasheet's plots (make plots) |
| flow/ | script, configuration and SDC that take the control logic through the stock OpenROAD flow |
| tests/ | pytest tests, their cases, and the fault patches under tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | klayout.db scripts that draw the matched core and plot it |
| crossings/ | the crossing corners run outside CI, and the writer of their table |
| records/ | records too long for CI (count against input amplitude), their configuration and the writer of their tables |
| doc/ | the datasheet and its plots, design notes, the design review table, the corner crossings, the transfer record, the model and its records |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) | analog blocks and switch drivers |
| elec | analog in | 0.6 V | electrode, the TIA's summing node |
| vref | analog in | 0.6 V | electrode potential, gate loads only |
| vclamp | analog in | 0.6 V, low impedance | power-down clamp of elec and the TIA output, clamp of elec until the clamp release, and the integrators' precharge during a wake-up; in power-down it carries the sleeping sensor's current and a DC leakage current |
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

Six targets are not part of CI. `make doc/gwalock_core.png` redraws the layout plot, `make plots` redraws the datasheet's integrator and TIA loop plots from a channel run and the tia_loop bench (PLOT_CORNER chooses the channel's corner), and `make crossings` runs every bench once at the four crossing corners of crossings/gwalock_crossings.toml and writes doc/corner_crossings.md (about 40 minutes on four cores). `make stress` runs the channel at the sign-off corners, with the forced offsets, on ten mismatch samples under a second seed and at the crossing corners, and writes doc/channel_stress.md with every run's outcome (about 80 minutes on three cores). `make transfer` converts ten frames on stepped resistors for each path at the three sign-off corners and writes doc/transfer.md (about 65 minutes a run at tt, six runs). `make model-records` runs the model bench at the three sign-off corners (about 17 minutes a corner, two at a time) and writes doc/model_records.md from each corner's parameters: the sensor's phase against the frame, the real-part error over Rct and Cdl, the overload at twice full scale and the spread over 100 draws of the block parameters (`MODEL_SIM=0 MODEL_RUNS=...` reuses earlier runs).
