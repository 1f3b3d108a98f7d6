# Channel model

gwalock/model.py is a numpy and scipy model of one channel's conversion. It takes its parameters from block simulations at the corner in hand, and the model bench (benches/model/bench.py, `[[bench]] name = "model"` in signoff/gwalock.toml) compares its sensor count_i with one transistor conversion at the same corner. The model is used for the records that are too long for transistors (doc/model_records.md).

## Equations

The TIA is the OTA with one pole, A(s) = A0 / (1 + s A0 / wgbw), driving Rf parallel Cf into elec, which also carries its own capacitance and the bench's 2 pF. The source network (the calibration resistor, or Rs in series with Rct parallel Cdl) is driven by the 10 mV stimulus. These form a linear system of three states (the voltage across Cdl, elec and the OTA output), which scipy.signal.lsim runs as the channel bench does. The stimulus starts half a clock before the first frame, in phase with ref_i. The sensor is switched in half a clock before its frame with Cdl discharged, so its frame starts with the same transient as on the bench. The multiplier input is x = vref - vtia, plus the TIA's output offset.

The multiplier delivers a differential current of (u - a3 u^3) / R_m, with u = x + the pair's offset, signed by lo (lo = 0 steers vtia's device to outp), plus the load offset current. The output chopper signs the sum by chop. The integrator's differential voltage moves by 2 I / C for a current I into one side and out of the other, and leaks to zero with the hold time constant.

At every falling clock edge the differential is compared with the upper and lower trip points. The logic reads the decision at the next rising edge, and a step then moves its charge for exactly one clock, up steps and down steps each with their own charge. The counting follows rtl/gwalock_ctrl.sv: no step at the frame start, a step pending at its own path's reference edge is dropped, and the decision at the last falling edge of the frame is counted with no step. lo_i = NOT ref_i XOR chop and lo_q = ref_q XOR chop are registered on rising edges, chop is set at the frame start and toggles at every ref_i rise, and the frame reset clears the integrator for 0.1 us. Each clock is integrated in 50 substeps with the exact exponential leak.

The counts of the calibration and sensor frames go through the single complex calibration of gwalock/calibration.py. The noise estimate adds, in power, the TIA's input-referred current noise with the sensor at 10 kHz and the I multiplier's input-referred voltage noise divided by the transimpedance at 10 kHz. Both come from .noise, with the choppers static, so the figure is an estimate.

## Parameters

The bench writes the parameters to parameters.json in its run folder and the model reads them back from there. A missing or garbled file, a missing or unknown name, a value that is not a finite number, or a value of the wrong sign stops the model with a message.

| Parameter | Deck | How it is measured |
|---|---|---|
| rf_ohm, cf_f | tia | feedback current over the voltage across Rf and Cf, real part at 10 Hz, imaginary part at 100 kHz |
| ota_gain, ota_gbw_hz | tia | vtia over vref - elec at 10 Hz, and its magnitude times frequency at 100 kHz |
| c_elec_f | tia | elec's admittance at 100 kHz, less the calibration resistor and the bench's 2 pF |
| tia_offset_v | tia | vref - vtia at the operating point, calibration resistor connected |
| tia_noise_a_rthz | tia | .noise at 10 kHz referred to a current source at elec, sensor connected |
| rm_ohm, cubic_per_v2, pair_offset_v, load_offset_a | mult | dc sweep of vtia with the I integrator nodes held at vcm, for lo = 0 and lo = 1, fitted by a cubic within 1.3 times the corner's full-scale swing |
| multiplier_noise_v_rthz | mult | .noise at 10 kHz of the I integrator's differential, referred to vtia, with its nodes on 10 MOhm, whose own noise is taken out |
| c_side_f | integ | slopes under a 40 nA bench current of each sign into one side and out of the other |
| step_up_c, step_down_c | integ | one up and one down step across zero, each from near its trip point, times c_side_f / 2 |
| hold_tau_s | integ | decay after one step, from three samples 40 us apart |
| upper_v, lower_v | cmp | the differential at the first deciding edge and the one before, averaged, on a ramp of 0.6 mV a clock, with four comparators on the bias block's thresholds |

Every deck runs the extracted core and the schematic TIA, bias block and comparators of the corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the bias block awake and istep from the channel bench's source.

## Model bench

The bench runs the four decks (about 2.5 minutes together), writes and reads the parameters, runs the model on both frames, and then runs the channel bench's own deck (benches/channel.spice with the analog top and the logic inlined, as signoff inlines them) on the same corner. It prints the parameters, the model's and the transistors' counts and errors, the model's noise estimate and count_error_pct. When the transistor conversion stops or gives no counts, the bench exits with an error and prints no count_error_pct, so the row fails.

## Results

Every figure below comes from `signoff sim signoff/gwalock.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2` on commit 05f91cc (extracted core, the other blocks schematic), unless its row says otherwise. The block decks took 2.1 to 2.2 minutes a corner, and the transistor conversion 12.9 minutes at ss_cold and 13.1 minutes at ff_hot with two runs side by side, so a corner's bench takes about 15 minutes. The same command on 8da2419, before the wake-up precharge of the integrators was merged into the analog top, gave the same parameters and model counts, and the transistors read 87 and -3 for the calibration frame at ss_cold and 69 and 2 at ff_hot, with the same sensor counts.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rf (MOhm) | 0.9993 | 1.3218 | 0.6757 |
| Cf (pF) | 1.025 | 1.125 | 0.925 |
| OTA gain at 10 Hz (dB) | 95.9 | 96.8 | 87.1 |
| OTA GBW (MHz) | 9.81 | 7.21 | 12.32 |
| TIA output offset, vref - vtia (mV) | -1.63 | -1.07 | -3.52 |
| elec's own capacitance (pF) | 0.445 | 0.415 | 0.500 |
| R_m (MOhm) | 1.2404 | 1.5919 | 0.9118 |
| Cubic term (1/V2) | 0.651 | 0.788 | 0.634 |
| Pair offset (mV) and load offset (nA) | 0.007 and 0.000 | 0.032 and 0.000 | 0.001 and 0.000 |
| Integrator, each side (pF) | 3.242 | 3.522 | 2.955 |
| Hold time constant (us) | 213.8 | 326.8 | 142.6 |
| Up and down step (fC) | 251.3 and 253.2 | 235.5 and 236.7 | 265.7 and 268.4 |
| Trip points (mV) | +/-73.9 | +/-67.2 | +/-80.2 |
| TIA noise with the sensor (pA/rtHz) | 0.464 | 0.456 | 0.504 |
| Multiplier noise at vtia (nV/rtHz) | 377 | 416 | 328 |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model: calibration count_i, count_q | 80, 1 | 88, -3 | 70, 3 |
| Model: sensor count_i, count_q | 40, 37 | 45, 39 | 34, 33 |
| Transistors: calibration count_i, count_q | no counts (stopped at 101.26 us) | 87, -2 | 69, 3 |
| Transistors: sensor count_i, count_q | no counts | 45, 39 | 34, 33 |
| count_error_pct (limit 3 %) | no figure | 0 | 0 |
| Model: real-part error, phase error | 1.55 %, 0.36 deg | 0.46 %, 0.46 deg | 1.41 %, 0.72 deg |
| Transistors: real-part error, phase error | no figure | 1.75 %, 0.18 deg | 2.93 %, 0.76 deg |
| Model: input noise at 10 kHz (pA/rtHz) | 0.597 | 0.554 | 0.700 |

With xtrtol at its default in the channel bench, as it now runs, `signoff sim signoff/gwalock.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3` on 8d6bf0e gave the same parameters and model counts, and transistor conversions of 80, 1, 40 and 37 at tt, 87, -3, 45 and 39 at ss_cold and 69, 2, 33 and 33 at ff_hot. count_error_pct is then 0 at tt and ss_cold and 3.03 % at ff_hot, one count of 33, which misses the 3 % limit.

At tt the transistor conversion stops with 'timestep too small ... cause unrecorded' at 101.26 us, inside the calibration frame (at 71.26 us on 8da2419, as the channel bench did at tt), so the row has no figure there (doc/notes.md). A copy of that run's channel deck without `.option xtrtol=3`, run by hand, ran through in 14.2 minutes and read 80 and 1 for the calibration frame and 40 and 37 for the sensor, the model's counts exactly (0 %). This is a stand-in, not the bench's figure. The noise bench's .noise estimate reads 0.60, 0.55 and 0.70 pA/rtHz at the three corners (README).

## Records

`make model-records` writes doc/model_records.md from the parameters of the three runs above. On the model alone, the sensor's phase swept against the frame moves the admittance error by at most 2.0 % of its magnitude at tt, 2.5 % at ss_cold and 2.8 % at ff_hot. Over Rct from 100 kOhm to 2 MOhm and Cdl from 20 to 200 pF within full scale the real-part error reaches 9.7 to 16.2 %, where the real part is a few percent of the admittance and one count of count_i is several percent of it. At twice full scale a 50 kOhm resistor counts 5.6 % (tt), 14.2 % (ss_cold) and 2.9 % (ff_hot) short of twice the calibration count, with no flag. Over 100 draws of the block parameters, with sigmas set from the spreads that doc/notes.md records, the real-part error exceeds 5 % in 3 draws at tt, 2 at ss_cold and 4 at ff_hot (at most 5.9, 7.4 and 7.1 %), mostly where the up step is drawn far from its value, and the phase error stays under 3 deg.

## Limits of the model

The model treats both paths as identical and draws no mismatch of its own. It has no comparator noise, metastability or kick on the integrator, no charge injection beyond what the measured step charge contains, and no clock delay from the logic (10 ns). Its leak is linear, which a dc test with the integrator nodes held apart by up to 250 mV supports (doc/notes.md). Replayed with the transistors' own step sequence at tt, the model's integrator ends the calibration frame 40 mV (0.26 step) above the transistors' and the sensor frame 30 mV above, so it counts slightly more charge than the circuit.
