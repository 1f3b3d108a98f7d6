Design review
=============

The plan was read against the specification before design work started, and read again once
the first blocks were built. Each finding below has a failing case, a severity, the fix taken
(or the reason for none) and the test or run that covers it. Where the covering test does not
exist yet, the row says so and signoff/pending carries it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the Randles sensor the TIA's feedback factor falls from 0.17 to 0.01 between 12 and
       209 kHz, and a single-pole OTA with no feedback capacitor is left with about 34 deg of margin.
     - blocks tia_phase_margin
     - 1 pF cap_cmim across Rf (spice/gwalock_tia.spice)
     - benches/tia_loop.spice, row tia_phase_margin at every corner
   * - DR-2
     - ref_q lags ref_i, so two identical paths read the conjugate admittance, which a resistor
       calibration cannot see.
     - blocks phase_error
     - lo_i = NOT ref_i XOR chop and lo_q = ref_q XOR chop, made in rtl/gwalock_ctrl.sv
     - tests/test_calibration.py (a capacitor alone counts positive on Q, a resistor alone on I);
       rtl/tb/ctrl_tb.sv checks both lo equations every clock, and its case sign_convention
       reads a resistor alone positive on count_i, a capacitor alone positive on count_q and a
       lagging current negative on count_q; row phase_error
   * - DR-3
     - The step decided at a frame's last falling edge lands after the reset, which leaves up to
       1.2 counts of residue.
     - blocks function
     - the last decision is counted in the closing frame and its step suppressed
     - rtl/tb/ctrl_tb.sv (every count equals the steps moved plus the last decision, and no step
       at the frame end); channel bench
   * - DR-4
     - The calibration's imaginary residue rotates the single complex factor, 0.55 to 0.76 % on
       the real part that no budget line carried.
     - degrades margin
     - budget line added (worst-case sum 4.6 %)
     - channel bench, rows function and real_error at every corner
   * - DR-5
     - With the choppers static the integrators have no DC path, so .noise and the common-mode
       loop gain would be taken with a side in triode.
     - blocks noise and cmfb_phase_margin
     - cmfb_loop closes the reset switch; noise searches the stimulus DC level
     - noise and cmfb_loop benches print the integrators' operating point and give no figure
       beyond 20 mV
   * - DR-6
     - On the Q path with the calibration resistor, a step pending at a ref_q edge doubles the
       integrator swing.
     - degrades margin at ff_hot
     - a step pending at the path's own reference edge is dropped, neither moved nor counted
     - rtl/tb/ctrl_tb.sv (case drop_rule, a decision forced at an inner edge of each path, and
       36 decisions dropped on each path in `make logic` on f0d4570); channel bench prints the
       largest swing of each integrator node
   * - DR-7
     - With vcm_int at 0.55 V the multiplier's NMOS pair cannot keep its tails and drains in
       saturation at both ss_cold and ff_hot.
     - blocks function at the corners
     - vcm_int 0.72 V (0.6 of vdd), PMOS switches on the integrator nodes
     - benches/headroom.spice, whose table at ss_cold and ff_hot is in doc/notes.md; channel bench
       at ss_cold and ff_hot
   * - DR-8
     - The istep diode keeps sinking 80 nA in power-down, four times the limit.
     - blocks powerdown_current
     - a pd switch in series with the istep diode (spice/gwalock_bias.spice)
     - powerdown bench, istep drawn from vdd, row powerdown_current
   * - DR-9
     - At 5 MHz GBW the calibration resistor and the sensor read 1.4 % and 0.49 deg apart.
     - degrades margin
     - GBW at least 8 MHz at tt and 5 MHz at ss_cold
     - tia_loop prints gbw_mhz; row phase_error
   * - DR-10
     - At the cap bcs corner a step is wider than the comparator window, so low inputs chatter.
     - cosmetic
     - window 1.15 steps nominal; up and down steps share their current sources
     - channel bench at ff_hot; iq_gain prints the up and down steps
   * - DR-11
     - If all of R_m were rhigh, the pair's 2/gm would lower every count by about 14 %.
     - cosmetic
     - degeneration sized with the pair's 2/gm (doc/notes.md)
     - channel bench prints full_scale_count
   * - DR-12
     - CI runs the channel bench seven times; at ten minutes a run it has no margin.
     - degrades the CI budget
     - channel bench under 6 minutes on one thread
     - .ci/run prints ci_seconds
   * - DR-13
     - A locked figure that is never printed fails its row; the flow's figures were named
       loosely.
     - cosmetic
     - setup_slack_ns, hold_slack_ns and route_violations
     - not built yet: the flow script (pending row flow)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - A single-stage folded cascode leaves about 11 kOhm of 1/gm at the electrode, which reads
       the sensor 10 % high after calibration.
     - blocks real_error
     - Miller-compensated common-source output stage (spice/gwalock_ota.spice)
     - channel bench; tia_loop prints the OTA's dc_gain_db and gbw_mhz with Rf and the sensor
   * - DR-15
     - A 4 mV offset at elec piles two steps of charge onto the integrator during calibration and
       pushes its nodes out of saturation.
     - blocks real_error at the corners
     - 3-sigma offset referred to elec, multiplier included, at most 1.5 mV
     - channel bench with 1.5 mV forced at elec in each polarity at ss_cold and ff_hot, rows
       offset_real_error and offset_phase_error of signoff/gwalock.toml
   * - DR-16
     - Sleeping channels clamp their driven sensors to the shared vref and move it.
     - blocks phase_error in an array
     - own clamp port vclamp; vref drives gates only
     - powerdown bench prints the clamp current
   * - DR-17
     - startup.bias_us passes when the beta multiplier never starts, since leakage reaches 90 %
       of itself at once.
     - hides a dead chip
     - the figure is taken against the current of an ordinary pd release at the same corner
     - startup bench, row bias_startup
   * - DR-18
     - At a frame's end the I path's reference edge and the frame end coincide; dropping the
       last decision leaves 1.1 counts of residue.
     - degrades real_error margin
     - the frame-end rule takes priority over the drop rule
     - rtl/tb/ctrl_tb.sv case frame_end_priority: the I integrator is set just inside the lower
       threshold at the second-last decision and crosses it at the last, which must be counted
       and not stepped; the planted logic fault (tests/faults/ctrl_frame_end_drop.patch) breaks
       this rule and logic_bench catches it

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - iq_gain takes each path's slope with a static lo, so the multiplier's offset current
       enters the gain.
     - stretch row measures offset
     - slope from two inputs of opposite sign
     - iq_gain prints offset_i_na and offset_q_na apart from each path's gain; stretch row
       iq_mismatch over 10 samples
   * - FC-2
     - The integrator holds its charge for only 65 us at tt.
     - up to 1.6 % of real-part margin at ff_hot
     - a time constant of at least 130 us at every corner, from a self-cascode on the pair
     - self-cascode on the multiplier's pair; iq_gain prints tau_us at every corner (242.6,
       266.7 and 201.7 us on the schematic at tt, ss_cold and ff_hot)
   * - FC-3
     - The TIA loop with the calibration resistor has 62 deg at ss_cold and ff_hot, and no bench
       printed it.
     - unwatched margin
     - tia_loop prints pm_cal_deg
     - tia_loop bench
   * - FC-4
     - wakeup.tia_error_pct was taken against vtia's DC level, so a slow settling passed.
     - hides slow settling
     - taken against the swing amplitude
     - wakeup bench, row wakeup_settled
   * - FC-5
     - pending keys with a space end at the space, so two rows shared a key.
     - an open item can hide another
     - one word a key
     - signoff/pending
   * - FC-6
     - The noise bench read its figure with a measure that ngspice 45 refuses.
     - blocks the noise row
     - the 10 kHz point run alone, inoise_spectrum read as a scalar
     - noise bench, row noise
   * - FC-7
     - With the sensor at elec, the OTA woken at the clamp release left vtia 8 to 43 % off its
       swing at ready.
     - misses wakeup_settled
     - the OTA wakes with the bias as a follower, and the bias is released as pd falls
     - wakeup bench, row wakeup_settled_sensor
   * - FC-8
     - With pd at a falling clk edge, a 3.75 us follower phase left vtia up to 1.25 % off its
       swing at ready at ss_cold.
     - misses wakeup_settled
     - clamp released at the third edge, ready at the eighth
     - row wakeup_settled_phase

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - Four channel runs of the sign-off stop with 'timestep too small', so seven row figures
       are missing at ff_hot and in the mismatch samples.
     - blocks seven row figures
     - traced to one Newton update that throws a comparator's strongarm out of the rails as its
       cross-coupled pair starts to regenerate, after which a PSP103 junction term returns a NaN
       (doc/notes.md); a latch with no series node, a clocked output latch and a strongarm
       without drain precharge only moved the stops, and xtrtol=3 is kept as a measured
       mitigation
     - make stress (doc/channel_stress.md, each run's outcome); the rows whose runs still stop
       are listed in signoff/pending with the stop and a stand-in figure
   * - RC-2
     - Counts below full scale read up to 1.5 counts over the line through zero and the
       calibration count at tt on the extracted core.
     - a third of the real-part budget
     - the step sink and source rest at vcm, so a run of steps and a single step lose the same
       charge; a bend within 0.2 count is left (doc/notes.md)
     - make transfer (doc/transfer.md), step_rate bench
   * - RC-3
     - Beyond full scale the count falls short of the line with no flag.
     - a wrong result given as valid
     - no flag; the usable range is recorded in the datasheet, and an overrange flag is a later
       mode
     - make transfer (doc/transfer.md)
   * - RC-4
     - No document gives the channel's supply current at the fast corner, which sets an array's
       supply.
     - undocumented figure
     - the datasheet gives the supply current at tt, ss_cold and ff_hot
     - channel bench prints idd_ua at every corner of the sign-off
   * - RC-5
     - The OTA's output sink leaks 12.7 nA from vclamp in power-down at ff_hot, which a bench
       reading vdd alone missed.
     - blocks powerdown_current
     - a foot under the sink gated by clamp_b, stacked precharge NMOS
     - powerdown bench sums vdd, vclamp, vref and istep
