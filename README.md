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

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the kit's typical, slow-cold (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast-hot (ff, 1.32 V, 70 C, bcs) corners. The runs are `signoff run signoff/gwalock.toml` as .ci/run makes it, and `signoff sim signoff/gwalock.toml BENCH --corner C` for the figures marked sim; the date of each is 2026-12-22. A dash means the bench gave no figure at that corner, and the reason is in signoff/pending.

RESULTS

Supply current is taken over the sensor frame with the step reference included. The noise figure is a .noise estimate with the choppers held static, since ngspice has no periodic noise analysis.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: OTA, TIA, multiplier, integrator, matched core, comparator, bias, drivers, analog top |
| rtl/gwalock_ctrl.sv | control logic: frame, counters, lo and chop, steps, wake-up |
| rtl/gwalock_ctrl_bench.sv | the logic with one input and one output vector, for d_cosim |
| benches/ | ngspice decks, one a bench; channel_post.py computes the admittance errors |
| gwalock/calibration.py | single complex calibration and error arithmetic |
| tests/ | pytest tests, the logic testbench and their cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |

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

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command, which is installed on the machines this project runs on. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

On a fresh machine, one command runs the main job, a conversion of the calibration resistor and the sensor at typical, which prints the counts and errors:

    make channel

and one runs the tests that CI runs, the pytest suite and `signoff run` whole on each configuration in signoff/:

    make test

Both build the logic from source and make their Python environment in build/venv first. `.ci/run` installs the system packages and then runs `make test`.
