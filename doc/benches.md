# Benches

Every bench that runs the PFA in its working range runs the production trim at its own corner first. Benches at the same corner on the same netlists share one trim: the first keeps its readings in build/trim_cache under a hash of the corner's header, the netlists and the trim's sources, and the others read them. The whole-circuit benches (dc, sine, startup, overload) run every block on transistors, budra_int1 from its extracted layout and the logic as kit standard cells, with a 1 kOhm source a side, a 32 MHz clock with 100 ps edges through 50 Ohm, and 16 cycles of reset.

| bench | runs | corners | figures |
|---|---|---|---|
| trim | production trim on budra_int1 with the DAC and test pins, then Gm*R1 of all 32 codes from the node conductance | all | trim.gmr1, trim.max_step, code, gmr1_next (the code where the walk stopped), tail voltages |
| gmr_spread | Gm*R1 at code 0 by DC points | tt, 30 samples | gmr_spread.gmr1 |
| trim_temperature | trim at the corner, then the held code at -20, 27 and 85 C with 1.08, 1.2 and 1.32 V | tt | trim_temperature.gmr1_highest, gmr1_lowest |
| offset | budra_cmp from 20 kOhm sources, binary search | tt, 30 samples | offset.offset_mv, delay_ns |
| noise | .noise of the front end in conversion at the trimmed code, taken at v2 and referred to the input, 100 Hz to 250 kHz, and over the SNDR's noise bins for the model | tt | noise.irn_uvrms |
| node_admittance | .ac conductance of the v1 nodes in conversion at the trimmed code | all | node_admittance.min_conductance_req |
| int2 | second integrator with the adder load: open-loop gain, the integrator's ac responses and output impedance for the model, loop gains | all | int2.dc_gain_db, gbw_mhz, supply current, common modes |
| stability | loop gains by Tian probes at the trimmed code: the second integrator's differential loop, its common-mode loop in conversion, test and reset, and the PFA's common-mode loop | all | stability.int2_dm_pm_deg, int2_cm_pm_deg, pfa_cm_pm_deg |
| adder | adder nodes with comparator loads: resistance, time constant, direct-path step at the next decision, the comparators' kicks at the precharge and at the evaluation | all | adder.direct_settled_pct, tau_ns, kick_area_ns, fall_kick_area_ns |
| dc | whole circuit at -0.5, 0 and +0.5 FS, 200 cycles, sinc3-weighted mean | all | dc.error_pct_fs |
| sine | whole circuit, -3 dBFS at 125 kHz, 490 cycles, sinc3 amplitude against the input through the same sinc3; then the model on the same input with tt settings measured beside the run, without mismatch or noise | tt | sine.amplitude_error_pct_fs, sine.supply_mw, sine.model_agree_pct_fs |
| crossed_sine, crossed_sine_draw to crossed_sine_draw5 (signoff/crossed, `make crossed-sine`) | whole circuit, -3 dBFS at 31.25 kHz, 4096 codes after 256 of settling in segments of 128 cycles, without mismatch and with five draws of every device (seeds 7 to 11); SNDR with the .noise estimate added, HD2, HD3, v1 and v2 peaks; beside the record without mismatch, the model on the same record from settings measured at the corner | ff_hot_lv, ff_hot | crossed_sine.sndr_noise_db, crossed_sine_draw*.sndr_noise_db |
| startup | whole circuit, 1 us ramp of VDD with VREFP stopping at 1.0 V, +0.5 FS held through reset, 240 cycles | all | startup.settle_us |
| overload | whole circuit, +0.5 FS, then 1.5 FS for 5 us, then +0.5 FS | tt | overload.recovery_us |
| bias | bias block, operating point and a 10 us supply ramp | all | bias.ipfa_start_ua |
| logic_tran | generated logic netlist on transistors, clocked through 50 Ohm and driving budra_dac: outputs 2 ns after each clock edge and in reset and test, and the delay from the clock's rising edge to the centroid of the DAC's current step | all | logic_tran.errors, logic_tran.clock_to_dac_ns |
| logic | Icarus reset test of the mapped netlist (kit cell models) and the RTL from unknown flops, then budra_logic in the loop of the real-number analog model under Verilator, checked every cycle and at every reset and test edge against the mode table | once | logic.reset_unknowns, logic.errors |
| int1_sweep | budra_int1 alone with rppd loads and a constant-gm bias, Gm*R1 of all 32 codes (signoff/budra_int1.toml) | all | int1_sweep.max_step |
| flow | OpenROAD flow of budra_logic, slow and fast corners with a 5 % derate | once | flow.setup_slack_ns, hold_slack_ns, route_violations |
| model | trim, Gm*R1 over v1's swing, the drawn passives, the v1 nodes' susceptance, int2 with its fits and its open-loop DC transfer, adder, the DAC's states, logic_tran and .noise at the corner, five mismatch draws of the comparators and the DAC, and the open loop's pulse response on transistors; then the Verilator model over the draws at -3 dBFS, over -100 to -40 dBFS and at small DC inputs, and its pulse response (doc/model.md) | all | model.sndr_db, model.dr_db, model.pulse_error_pct, model.idle_tone_dbfs |

The settling figures of the startup and overload benches count from reset release, or from the end of the overload, to the first sinc3 output that stays within 1.5 % FS of +0.5 FS. The sinc3 window alone is 190 cycles (5.94 us), so no figure can be lower.

The logic's reset test runs 108 copies of the logic side by side in Icarus, one for each combination of test (0, 1), above_hi and above_lo (0, 1, X), the clock (stopped low, stopped high, running) and the start of reset (from power-up, or after the flops ran unknown). Every output is checked for X or Z and for its value at nine points in reset and after release, except the code and the element drives in conversion with a running clock and an unknown decision, which the mode table leaves open. The logic bench runs the model with the loop study's nominal settings and a 0.7 FS sine at 31 kHz, held at zero in test, as the trim holds v1 near its null, because the model clips only at the supply and the real integrators compress well before that, through reset, conversion, test, reset in test, release in test, release of test, a reset pulse between two clock edges, test raised in reset, and a test pulse shorter than a period. It compares all ten outputs with a reference built from the mode table and the rule of turn (code 0 takes the element state that turn selects, turn changes at every code 0 in conversion and is cleared in test) a quarter period after every rising edge and just after every edge of rst_n and test, and it gives no figure if a clean run saw no cycles of a mode, no code of a kind, not both code-0 states, or no turn cleared by test and by reset.

