# gwalock lock-in ADC channel

gwalock is a hard macro in IHP SG13G2 that reads the admittance of one electrode of an electrochemical sensor array at 10 kHz. A transimpedance amplifier holds the electrode at 0.6 V and turns its current into a voltage across a 1 MOhm rhigh resistor. Two degenerated subthreshold Gilbert multipliers multiply that voltage by square in-phase and quadrature references, and each product is integrated onto a pair of 3 pF cap_cmim capacitors. Two StrongARM comparators watch each integrator against an upper and a lower threshold. Every crossing removes one step of charge (200 fC in the plan, about 250 fC in the model bench's block simulation at tt, doc/model.md) and moves that path's counter up or down, so over a frame of 160 clocks the counts are the real and imaginary parts of the admittance, after one complex calibration on a 100 kOhm resistor. The channel runs from one 1.2 V supply at about 16 uA at typical.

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

Each path is chopped twice. The quad is driven by lo = ref XOR chop, and an output chopper driven by chop sits between the multiplier's loads and the integrator, so the signal is multiplied by the reference alone while the loads' offset, the common-mode loop's offset and the leakage at the multiplier outputs are multiplied by chop, which toggles at every stimulus period and cancels them over a frame. The leak of the integrators cancels in the difference of up and down counts.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) | analog blocks and switch drivers |
| elec | analog in | 0.6 V | electrode, the TIA's summing node |
| vref | analog in | 0.6 V | electrode potential, gate loads only |
| vclamp | analog in | 0.6 V, low impedance | clamp of elec and the TIA output in power-down, of elec until the clamp release, and precharge of the integrators during a wake-up; in power-down the pin carries the sleeping sensor's current and a DC leakage into the macro (part of the power-down current) |
| istep | analog in | 80 nA into the pin | charge-step reference current, opened in power-down |
| clk | digital in | 400 kHz | conversion clock |
| ref_i, ref_q | digital in | 10 kHz, 50 % | square references, ref_q 10 clocks behind ref_i, changing on falling clk edges |
| pd | digital in | 1 = down | power-down of every analog block |
| rst_n | digital in | 0 = reset | logic reset, asynchronous |
| ready | digital out | | the channel is awake and converting |
| valid | digital out | one clock | new counts on count_i and count_q |
| count_i, count_q | digital out | 9 bits, two's complement | counts of the last frame, held until the next valid |

pd and the release of rst_n are not synchronised inside the macro, so both must be driven from clk, changing just after its falling edge as ref_i and ref_q do.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Stimulus | 10 mV amplitude at 10 kHz around 0.6 V on the sensor's far terminal, in phase with ref_i |
| Full scale | 100 nA amplitude at elec |
| Clock | 400 kHz, 50 % |
| Charge-step reference | 80 nA into istep |

## Counts to admittance

The counts of a frame give the admittance up to one complex factor, Y = k (count_i + j count_q). A current in phase with the stimulus gives a positive count_i and a current that leads it (a capacitor) a positive count_q. The factor k is found once at each operating point on a 100 kOhm resistor in place of the sensor:

    k = (1 / 100 kOhm) / (count_i,cal + j count_q,cal)

and is applied to both paths, with no other trim. gwalock/calibration.py holds this arithmetic. One count of count_i is about 2.5 % of the real part of the specified Randles sensor (Rs 10 kOhm in series with Rct 200 kOhm parallel to Cdl 80 pF), whose frame reads about 40 and 37 counts at tt.

## Timing

The logic registers its inputs on the rising edge of clk. The comparators are reset while clk is high, decide on its falling edge, and hold their decision for the next rising edge, where the logic asserts the step switch of that path for exactly one clock.

A frame starts at the first rising edge at which ref_i is seen high after being low, once ready is set. At the frame start the counters are cleared, the integrators are shorted by a reset pulse of about 70 ns (53 to 91 ns over the corners) and chop is set. After 160 clocks (400 us) the counts are latched, valid is pulsed for one clock, and the next frame starts on the same edge. The decision taken at the last falling edge of a frame is counted in that frame and its step is suppressed, and a step still pending when a path's own reference changes sign inside a frame is dropped, neither moved nor counted. At the frame's end the first rule takes priority.

| Event after pd falls | Rising edges that saw pd low before it | Time, pd at a falling clk edge |
|---|---|---|
| bias released | none, as pd falls | about 15 ns |
| clamp released, integrators' precharge ends | 2 | 6.25 us |
| ready | 7 | 18.75 us |

The bias is released as soon as pd falls, and it is taken down again at the first rising edge that sees pd high.

While pd is high, the bias is off, the istep diode is opened, the comparator clock is stopped, the integrators are held at vss and elec and the TIA output are clamped to vclamp, which keeps the sensor's double layer at its working voltage. Between the bias release and the clamp release the TIA output's clamp is open and a transmission gate joins the output to elec, which stays clamped. The OTA then wakes as a follower that holds elec at vref plus its own offset, and the integrators are precharged to vclamp. At the clamp release the loop closes through Rf and Cf, and vtia builds up the signal from the level of elec. With the Randles sensor this takes about 12 us at ss_cold, because the loop with 80 pF at elec settles through a pole pair near 70 to 85 kHz, which is why the clamp is released 12.5 us before ready. The follower phase lasts 6.25 us with pd at a falling edge, long enough at ss_cold for elec and the sensor's double layer to recover from the OTA's start, which dips elec by a few mV about 1 to 2 us after pd falls. The wake-up rows below give the worst figure over the pd phases run across one stimulus period.

## Performance

The multiplier-and-integrator core is drawn and simulated from its extracted netlist (capacitance only). The TIA, comparators, bias and drivers are schematics with estimated wire loads and junction areas. The corners are typical (tt, 1.2 V, 25 C), slow and cold (ss_cold: ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast and hot (ff_hot: ff, 1.32 V, 70 C, bcs). Unless the source column says otherwise, every figure comes from the clean-clone run of .ci/run on a37aa18: `signoff run signoff/gwalock.toml` (SIGNOFF OPEN, with only model_agreement open and both planted faults caught) and, for the core's step, `signoff run signoff/core.toml` (SIGNOFF PASS), 2256 s in all. All eleven channel runs of that run went through. Rows that name `signoff sim` runs on 9829c5f come from the same circuits, benches and logic, which a37aa18 changes only in its documents, and the wake-up rows add the pd-phase sweeps of doc/notes.md. The margin is the worst corner's distance from the limit.

| Figure | Limit | tt | ss_cold | ff_hot | Margin | Source |
|---|---|---|---|---|---|---|
| Real-part admittance error | at most 5 % | 1.55 % | 0.65 % | 1.26 % | 3.45 % | extracted core |
| Admittance phase error | at most 3 deg | 0.36 deg | 0.48 deg | 0.93 deg | 2.07 deg | extracted core |
| Real-part error at typical (stretch) | at most 2 % | 1.55 % | | | 0.45 % | extracted core |
| Real-part and phase error, 4 mismatch samples at tt | at most 5 % and 3 deg | 1.56, 0.41, 0.41 and 1.50 %, 0.46, 0.36, 0.30 and 1.05 deg | | | 3.44 %, 1.95 deg | extracted core |
| Real-part error with 1.5 mV forced at elec, -1.5 and +1.5 mV | at most 5 % | | 0.65 % and 1.75 % | 2.93 % and 1.65 % | 2.07 % | extracted core |
| Phase error with 1.5 mV forced at elec | at most 3 deg | | 0.48 deg and 0.18 deg | 0.76 deg and 0.07 deg | 2.24 deg | extracted core |
| Input-referred noise at 10 kHz, .noise estimate | at most 1 pA/rtHz | 0.60 | 0.55 | 0.70 | 0.30 | extracted core, choppers static |
| TIA phase margin with the sensor | at least 55 deg | 99.0 | 104.5 | 85.9 | 30.9 deg | schematic |
| TIA phase margin with the calibration resistor | | 75.8 | 82.1 | 64.4 | | schematic |
| TIA follower phase margin between the bias and clamp releases, sensor at elec | | 77.9 | 86.6 | 75.2 | | schematic |
| OTA DC gain and GBW, Rf and sensor connected | | 102.0 dB, 9.94 MHz | 102.0 dB, 9.17 MHz | 95.8 dB, 9.39 MHz | | schematic |
| Integrator common-mode loop phase margin | at least 55 deg | 85.7 | 89.6 | 83.7 | 28.7 deg | extracted core |
| Integrator hold time constant | at least 130 us | 214.1 | 279.8 | 168.7 | 38.7 us | extracted core |
| Supply current while converting, istep included | at most 25 uA at tt | 15.62 uA | 11.61 uA | 21.81 uA | 9.38 uA | extracted core |
| Power-down current, sum over vdd, vclamp, vref and istep | at most 20 nA at ff_hot | 1.46 nA | 0.31 nA | 15.32 nA | 4.68 nA | extracted core; tt and ss_cold from `signoff sim signoff/gwalock.toml powerdown --corner tt,ss_cold,ff_hot --samples 0` on 9829c5f, which reads the same at ff_hot |
| Power-down release to ready, pd at a falling clk edge | at most 20 us | 18.76 | 18.76 | 18.76 | 1.24 us | extracted core |
| TIA output at ready against its settled swing, Randles sensor, worst over thirteen pd phases | at most 1 % | 0.39 % | 0.45 % | 0.57 % | 0.43 % | extracted core, rows wakeup_settled_sensor and wakeup_settled_phase, and the phase sweeps of doc/notes.md on the logic of 9829c5f |
| TIA output at ready against its settled swing, calibration resistor, worst over seven pd phases (twelve at ss_cold) | at most 1 % | 0.28 % | 0.73 % | 0.39 % | 0.27 % | extracted core, row wakeup_settled, and the phase sweeps of doc/notes.md on the logic of 9829c5f |
| Bias start-up after a supply ramp | at most 20 us | 0 | 0.30 | 0 | 19.7 us | schematic |
| Model against transistors on the sensor's count_i | at most 3 % | 0 % (40 and 40) | 0 % (45 and 45) | 3.03 % (34 and 33), missed | -0.03 % | model and extracted core (doc/model.md) |
| I/Q gain mismatch, 10 samples at tt (stretch) | at most 1 % | 0.20 to 3.99 % | | | | extracted core |
| Core step, one 80 nA pulse of 2.5 us | 100 to 170 mV | 138.7 | 124.0 | 156.7 | 13.3 mV | extracted core, core.toml |
| Counts: calibration resistor (I, Q), sensor (I, Q) | | 80, 1, 40, 37 | 87, -3, 45, 39 | 69, 2, 33, 33 | | extracted core |
| Logic testbench failures, unknown outputs after reset | 0 | 0 and 0 | | | | Icarus |
| Logic after the stock OpenROAD flow: setup slack, hold slack, route violations | at least 0, at least 0, 0 | 623.56 ns, 0.174 ns, 0 | | | | slow and fast Liberty corners, 5 % derate |

One count of the sensor's count_i is about 2.5 % of its real part, and one count of the calibration frame's count_q turns the calibration factor by about 0.7 deg, so the errors move in steps of that size between runs whose trajectories differ slightly (at ff_hot the runs with 1.5 mV forced at elec read 2.93 % with a calibration count_q of 3 and 1.65 % with 2). ngspice's transient can stop with 'timestep too small' on this channel. In the traced cases one Newton update throws a comparator's strongarm out of the rails as its cross-coupled pair starts to regenerate, and a NaN from the transistor model then stops every retry (doc/notes.md). With the bench's present options all eleven sign-off runs go through, but on earlier netlists runs with these options stopped too, so doc/channel_stress.md records the stop rate and signoff/pending keeps the item open.

The supply current rises at ff_hot because the bias currents track rhigh. The power-down current is averaged from 270 to 300 us after pd rises, with the clock running and the sensor at elec. At ff_hot nearly all of it comes from vdd, as off current and gate leakage spread over the comparators, the switch drivers, the OTA's power-down switches and the bias block. Until about 250 us after pd rises the drawn core's floating nodes are still settling, and the sum over 20 to 30 us after pd is 21.2 nA at ff_hot in the 9829c5f run (doc/notes.md has the breakdown).

## Range and linearity

At tt the count follows the line through zero and the calibration count within 0.2 count from 0.15 to 1 times full scale, and the largest input whose residue-corrected count stays within 1 % of that line is 1.25 times full scale (`make transfer` of 3e69780, doc/transfer.md). Beyond it the loop runs out of steps and the count falls short with no flag, so inputs above full scale must be kept out by the sensor's design. At ss_cold and ff_hot the record stopped early and gives only a lower bound (0.3 and 0.15 times full scale). The channel model (doc/model_records.md) gives the count at twice full scale 5.6 % short at tt, 14.2 % at ss_cold and 2.9 % at ff_hot.

## Plots

The plots are written by gwalock/plots.py (`make plots`) from the runs named in their titles, and the layout plot by layout/plot_core.py.

![Integrator differentials over the sensor frame at ff_hot](integrators.png)

![TIA loop gain with the sensor at the three corners](tia_loop_gain.png)

## Layout

The matched core of both paths (gwalock_core) is drawn by layout/gwalock_core.py with the kit's PCells, 198.4 by 69.95 um (13,878 um2), against 15,000 um2 in the plan. The two paths sit side by side and mirrored, the input pairs and quads are common-centroid, the four 3 pF capacitors are interleaved between the paths, and dummies close the arrays. It is clean in DRC and matches its schematic in LVS (`signoff run signoff/core.toml`). The other blocks are not drawn yet.

![Layout of the matched core](gwalock_core.png)
