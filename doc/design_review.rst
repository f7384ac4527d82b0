Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the specification and the plan. A second set of cases came later from a reading of the plan. Each row below gives the failing case, its severity, the fix, and the bench or run that covers it. 

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Trimmed with R2 counted in Req, the first integrator gets a right-half-plane pole in conversion, where C2 blocks R2's DC current.
     - serious
     - Test mode opens R2 (and would open the resonator leg), so the trim sees Rin ‖ RDAC as conversion does at DC.
     - ``trim`` bench (test mode); ``node_admittance`` bench, the .ac conductance of the v1 nodes in conversion at tt, which must stay positive at every frequency
   * - DR2
     - Loop scaling did not close with a one-stage second amplifier and adder weights above 1.
     - serious
     - One level is 100 mV at the comparators, adder weights sum to 1 with a 0.79 v2 weight, and the second integrator's amplifier has two inverter stages.
     - ``int2`` bench (DC gain and GBW with the adder load); ``model`` bench, row sndr at every corner, with the int2 bench's gain and GBW; fault ``int2_miller_oversized``
   * - DR3
     - Inverter stages with summing nodes at 0.6 V starve at ss_cold and draw milliamps at ff_hot.
     - serious
     - v1 at 0.48 V. The second integrator's inverters take their current from current-limited supplies set by the bias, not from the 0.48 V input.
     - ``int2`` bench supply current per corner; crossed corners (``make crossed``, ``doc/crossed_corners.md``)
   * - DR4
     - PFA PMOS half without headroom at ss_cold.
     - serious
     - v1 at 0.48 V, degeneration between the sources with no DC drop, PMOS in 8 um fingers with the body on the source.
     - ``trim`` bench prints the tail margins at every corner; ``model`` bench reads Gm*R1 at 50 to 300 mV of v1 swing at the trimmed code, and the model carries that compression. The PFA misses the plan's 5 % over 100 mV: Gm*R1 falls from 0.985 to 0.844 at 100 mV at tt, and to 0.959 at 50 mV. The loop keeps v1 within 25 to 55 mV peak at -3 dBFS, and the model, which carries this compression, gives 74.65 dB or more at every corner (model bench in the clean-clone CI runs of 99ddfa6 and d564648)
   * - DR5
     - One trim over temperature fails with a fixed-current bias.
     - serious
     - Constant-gm reference on rppd feeds the trim mirror.
     - ``trim_temperature`` bench: trim at tt, then the held code at -20 and 85 C with 1.08 and 1.32 V (row one_trim_over_temperature)
   * - DR6
     - Trim window placed too low for the fast corner.
     - serious
     - Constant-gm bias and a trim range of about 0.91 to 1.19 at tt, so that the picked code lies near the middle of the range at every corner.
     - ``trim`` bench prints code 0 and code 31 at every corner
   * - DR7
     - A railed first integrator latches during reset with the input held.
     - serious
     - Reset shorts C1, the second integrator is reset differentially, and the PFA's current is set by its tails.
     - ``startup`` bench (+0.5 FS held through the supply ramp and reset, every corner); ``overload`` bench (1.5 FS for 5 us, then +0.5 FS, at tt)
   * - DR8
     - A 20 us transient step misreads a code at 1.005 as 0.985.
     - serious
     - The trim reads DC solutions on a staircase of 40 uV steps through the null, and counts a negative, falling, railed or missing gain as above 1.
     - ``tests/test_trim.py``; ``trim`` bench rows
   * - DR9
     - The RC corner is never trimmed and costs 3 dB of SQNR.
     - serious
     - Resonator (a T network a side, 7.35 MOhm) and coefficients fitted to a target NTF, held over RC 0.8 to 1.2 in a tri-level time-step study.
     - loop study over six conditions (``make loop``, worst 77.3 dB SQNR); ``model`` bench, row sndr at ss_cold and ff_hot with that corner's R and C measured from the kit
   * - DR10
     - A linear SQNR formula was optimistic.
     - serious
     - Coefficients chosen from a tri-level time-step simulation of the loop.
     - ``model`` bench, row sndr (the model's tri-level loop with the measured blocks)
   * - DR11
     - Feedforward legs shared the 1 kOhm source with R1.
     - serious
     - The input feedforward is removed (case 3 below), so only R1 loads the source.
     - ``dc`` bench at -0.5, 0 and +0.5 FS
   * - DR12
     - A DAC that drives v1p to VREFP for code +1 closes a positive loop.
     - serious
     - Code +1 takes both v1p elements to VREFN.
     - ``dc`` bench (+0.5 FS must read +0.5)
   * - DR13
     - The spread run at a code near 0.97 puts samples above 1, where the gain method rails.
     - minor
     - Fixed code 0 (0.91 at tt in the trim bench of the CI run on a526c7f), read by DC points.
     - ``gmr_spread`` bench, 30 samples
   * - DR14
     - sinc3 droop and delay use up the sine limit when the raw input is the reference.
     - minor
     - The reference passes through the same sinc3, and amplitudes are compared by a sine fit.
     - ``tests/test_sinc3.py``; ``sine`` bench
   * - DR15
     - The model bench would repeat the transistor sine at every corner.
     - minor
     - The transistor sine runs once, in the ``sine`` bench, at tt, which also runs the model on the same input (row model_agreement). The model bench runs block benches and the model only.
     - CI wall time printed by ``.ci/run`` (listed as ci_wall_time while above 30 minutes)
   * - DR16
     - VREFP before VDD forward-biases the DAC's PMOS wells.
     - minor
     - The DAC PMOS bodies are on VDD, and VREFP is applied with or after VDD.
     - ``startup`` bench, VREFP ramped with VDD

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - No pin carries v1 in test mode, so a tester cannot read the trim gain.
     - serious
     - Pins atp and atn carry v1p and v1n through switches that close only in test. Their load may be 10 MOhm a side.
     - ``trim`` bench reads the gain on atp and atn with 10 MOhm loads
   * - 2
     - A 30 us transient reading accepts Gm*R1 up to about 1.004.
     - serious
     - DC readings on a 40 uV staircase, the walk stops at the first code above 0.99, and ``trim.gmr1`` comes from a separate DC solution (the node conductance with v1 forced).
     - ``trim`` bench (``gmr1`` against ``gmr1_trim_reading``); ``tests/test_trim.py``
   * - 3
     - Input feedforward legs return unshaped quantization error to the 1 kOhm source.
     - serious
     - The input feedforward is removed. The adders take v2, the direct DAC path and the thresholds only, and v2's weight was raised to keep the loop gain.
     - ``sine`` bench; ``model`` bench, row sndr
   * - 4
     - No bench holds one trim code over temperature and supply.
     - serious
     - A bench that trims at tt and keeps the code over -20 to 85 C and 1.08 to 1.32 V.
     - ``trim_temperature`` bench, row one_trim_over_temperature
   * - 5
     - Test with reset low is defined twice, and a step that hardly moves v1 makes the trim pick code 31.
     - serious
     - Test with rst_n low shorts C1 and opens the legs. The trim fails on a reading below 0.5 or on readings that stop rising.
     - ``tests/test_trim.py``; logic bench checks the mode outputs

Review of the revision
----------------------

A review of the revised plan (loop resynthesis, inverter-based second integrator, trim over temperature, drawn core) added four cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR17
     - The adder nodes' pole and the distributed delay of long direct legs leave only about 80 % of a direct-path step at the next decision, which a fit with half a period of delay and no adder does not see.
     - serious
     - The fit and the loop study include the adder's settling and the amplifier's bandwidth. Every rppd leg above about 200 kOhm is netlisted as eight pieces, and the direct legs are 278 kOhm.
     - ``adder`` bench at every corner (row adder_direct_settled); loop study over six conditions (``make loop``, ``tests/test_loop.py``); ``model`` bench, which takes the adder bench's node time constant and direct-path settling at each corner (row sndr)
   * - DR18
     - Shorting C2 of a two-stage pseudo-differential integrator closes a positive common-mode loop, which latches the outputs in test and reset.
     - serious
     - Reset and test short sum_p to sum_n and v2p to v2n, with the summing nodes held at the 0.48 V reference, instead of shorting C2.
     - ``stability`` bench, common-mode loop in conversion, test and reset, every corner; ``startup`` bench
   * - DR19
     - A 30 uV noise plan cannot come from the second integrator, because the front end gives about 35 uV.
     - minor
     - Noise is budgeted at about 38 uV, and R2 is chosen from the loop study's trade between SQNR and noise (250 kOhm).
     - ``noise`` bench; the R2 table in ``doc/loop.md``
   * - DR20
     - A start-up bench with VREFP tied to VDD signs off a state the part never has.
     - minor
     - VREFP ramps with VDD and stops at 1.0 V.
     - ``startup`` bench

Review of the model and the figures
-----------------------------------

Review runs on the model and the whole-circuit benches found the model's settings and the figures taken from it short of the transistors. The cases below come from those runs and from the work that followed them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The model decided on the node plus the comparator's offset, where the offset bench gives the trip point, so every offset entered mirrored.
     - serious
     - The model decides on the node against the trip point.
     - ``tests/test_model.py`` (a +10 mV offset raises the DC trip point at the code); ``model`` bench, rows sndr and dr_stretch
   * - M2
     - The one figure that compared the model with the transistors, the sinc3 output of a 125 kHz sine, stayed near 0.2 % FS with the second integrator's bandwidth divided by 5, which cost 9 dB of SNDR.
     - serious
     - The model bench opens the loop at the quantizer on transistors and in the model, sends a DAC pulse and its opposite through the real logic and switches, and compares the adder nodes at the next twelve decisions. The limit is the least pulse difference that a single loop change costing 1 dB of SQNR makes in the loop study.
     - ``model`` bench at every corner, row pulse_response (limit from ``make pulse-limit`` in ``doc/loop.md``); ``tests/test_pulse_row.py`` (a third of the second integrator's gain-bandwidth reads about nine times the limit)
   * - M3
     - The dynamic range rested on one DAC mismatch draw, whose zero-state current started a limit cycle at zero input. Without it the code stays at 0 below -80 dBFS, and the spectrum measure raised on such a record.
     - serious
     - SNDR and DR are the worst of five fixed-seed mismatch draws of the comparators and the DAC at the corner, SNDR averaged over three noise seeds in each, printed with their spread. A record of one code has an SNDR of minus infinity. The largest in-band idle tone for DC inputs of 1e-4 to 1e-3 FS is printed.
     - ``model`` bench, rows sndr, sndr_stretch and dr_stretch, figures sndr_spread_db, dr_spread_db and idle_tone_dbfs; ``tests/test_spectrum.py``
   * - M4
     - The model's DAC clipped its switch share for any delay under two substeps, so the measured clock-to-DAC delay never reached the codes.
     - serious
     - The DAC and the direct path switch at the set delay after the rising edge, with the share of the substep on each side.
     - ``tests/test_model.py`` (the switch instant follows the setting, and SQNR moves between 0.2 and 0.5 ns)
   * - M5
     - The noise estimate held the second integrator in reset, so its amplifier and R2 were missing, and the model spread the flicker noise below 2 kHz over its band.
     - serious
     - The noise row and the model's setting both take the second integrator in conversion, referred from v2. The model's setting covers the SNDR's noise bins.
     - ``noise`` bench, row input_noise and the model band's figure; ``tests/test_model.py`` (the model's in-band noise within 0.3 dB of its setting)
   * - M6
     - The model's v1 capacitance was 5 to 6 % below the transistors' susceptance from 0.25 to 5 MHz.
     - minor
     - The capacitance beyond C1, Cz and the damping network is fitted to the node's .ac susceptance at the corner.
     - ``model`` bench, figure v1_susceptance_error_pct; ``tests/test_model.py``
   * - M7
     - The DAC elements were netlisted as single rppd strips, which hide their line delay, and the clock-to-DAC row timed only the switch gate. Timed at the current, the delay was 1.03 ns at ss_cold with 1 um elements.
     - serious
     - Each element is netlisted in eight pieces, the row times the centroid of the DAC's current step, and the elements are 0.7 um wide (0.85 ns at ss_cold). The model and the loop study take the corner's figure.
     - ``logic_tran`` bench, row clock_to_dac at every corner; the loop study's corner rows (``doc/loop.md``)
   * - M8
     - The extracted budra_int1 carried 309 transistors against 62 in its schematic, which made the whole-circuit runs too long for CI on two cores.
     - serious
     - A make step merges parallel fingers as m copies and drops shorted dummies, keeping every capacitor, and both configurations simulate that netlist.
     - ``tests/test_merge.py``; signoff's LVS and wiring figure on the merged netlist; CPU time printed by ``.ci/run``
   * - M9
     - Code 0 takes one element of each side to each reference, so the elements' mismatch is an error present only at code 0, which folded the tone into its second harmonic. Five draws gave 65.5 to 74.4 dB at tt.
     - serious
     - The two elements of each side trade places at every code 0 (turn in budra_logic). The mean of the two zero states then equals half the sum of the +1 and -1 states, and the rest alternates.
     - ``model`` bench, row sndr over the draws; ``tests/test_model.py`` (a 40 nA zero-state error costs 14 dB without the rotation and none with it); logic bench and reset test
   * - M10
     - The model put 50 fF on the second integrator's summing nodes, where its PMOS gates and coupling capacitors put several hundred. The corrected model read 69.2 dB at ff_hot.
     - serious
     - The model fits its second integrator to the int2 bench's measured responses and output impedance at the corner. The Miller capacitors are 50 fF, which brings ff_hot back to 73.3 dB.
     - ``model`` bench, rows sndr and pulse_response, figures int2_fit_error_pct and int2_zout_fit_error_pct
   * - M11
     - The adders' legs return to the comparator nodes, which move with the direct path and the comparators' kick, and the model's v2 ignored them.
     - moderate
     - The model pulls v2 through the measured output impedance by the adders' current and carries the precharge kick that the adder bench measures.
     - ``model`` bench, row pulse_response; ``adder`` bench, figures kick_area_ns and kick_time_ns

Review of the second integrator, the recovery figures and the documents
------------------------------------------------------------------------

Review runs on the second integrator, the whole-circuit benches and the documents found the cases below. Kickback, comparator memory, comparator timing at ss_cold, the DAC switches and the bias start-up showed no fault in the same runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S3
     - The start-up and overload figures read 5.94 us at every corner, the sinc3 window itself, so they could fail but never show how fast the loop recovers.
     - minor
     - Both benches also print the first cycle from which v1 and v2 stay within the band that they occupy at the end of the record (states_settle_us, states_recovery_us), which no filter window bounds.
     - ``startup`` and ``overload`` benches
   * - S4
     - The dc row's 0 FS case passed by construction, because the whole circuit had no mismatch and sat exactly on code 0.
     - moderate
     - At tt the 0 FS case also runs one fixed-seed mismatch draw of the whole circuit, its trim included, and the row takes the worse of the two.
     - ``dc`` bench, row dc_accuracy at tt and 0 FS
   * - S5
     - Every bench drove VDD, VREFP and VREFN from ideal sources, and the datasheet gave no pin currents, although the supply's charge follows the code and no cell decouples the pins.
     - moderate
     - A record outside CI runs the sine with 10 Ohm and 1.5 nH in each pin beside the ideal run. The ideal run gives each pin's average and peak current and its charge per code step; the run with the impedance stopped on 'timestep too small' in every attempt so far and is open. The dc bench prints each pin's average current at every corner for the datasheet.
     - ``make supply`` (doc/supply_record.md, ideal run only); ``dc`` bench
   * - S6
     - A new user could not start: no set-up commands, `make run` stopped on stale settings files or quietly ran tt for another corner, and a bad argument ended in a traceback.
     - moderate
     - The README opens with a quick start, `make run CORNER=` picks the corner, tools/model_run.py checks its arguments and the settings file first and stops with one line, and a test reads every committed settings file through the model's check.
     - ``tests/test_settings_files.py``
   * - S7
     - At ff, 27 C and 1.2 V code 6 (1.003) latches. Both readings about the null land on one branch, read 0.984, and the trim rejects the part.
     - serious
     - The gain is read on a rising 40 uV staircase through the null.
     - ``tests/test_trim.py``; ``make room``
   * - S8
     - At ff_hot_lv the transistors read 66.6 dB with noise. The second integrator saturates at 0.41 V, v2 peaks at 0.62 V.
     - serious
     - v2 and the comparators' unit at 0.6 of the first cut's.
     - ``make crossed-sine`` (crossed_sndr rows)
   * - S9
     - SNDR records read 1 to 5 dB low: numpy's symmetric Hann window leaked the tone, faking HD2 near -76 dBc.
     - serious
     - Periodic Hann window; five mismatch draws recorded.
     - ``tests/test_spectrum.py``; ``make crossed-sine``

Review of the plan beyond the specification
-------------------------------------------

The review of the plan's later sections (the shared design review's DR21 to DR27) found the cases below. This work covers DR21 in part and DR23. DR22 and DR24 to DR27 belong to the dither mode, the drawn macro and power-down, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR21
     - The noise target was set at tt, and at ss_cold 76 dB would need about 25 uVrms.
     - serious
     - The noise row and the model's noise now count the second integrator. Scaling the front end is not done, and the stretch rows stay missed.
     - ``noise`` bench; ``model`` bench, sndr_stretch and dr_stretch printed as missed
   * - DR23
     - The whole-circuit runs alone spent CI's CPU budget.
     - serious
     - budra_int1 is simulated with its fingers merged, the records are cut to what their figures need, and ``.ci/run`` prints its CPU time.
     - CPU time printed by ``.ci/run``
