# Budra datasheet

Budra is a second-order continuous-time delta-sigma modulator hard macro on IHP SG13G2, the I-channel ADC of a sub-GHz IoT receiver. It converts a 250 kHz band at a 32 MHz clock (OSR 64) into a tri-level code on two pins. Its first integrator is a positive-feedback-amplifier (PFA) integrator whose Gm*R1 is set just below 1 by a 5-bit production trim, which gives it a high low-frequency gain without amplifier current. The macro runs from 1.08 to 1.32 V and from -20 to 85 C. The decimation filter is not part of the macro. Our benches judge the code through a sinc3 filter of ratio 64.

| figure | value |
|---|---|
| clock | 32 MHz |
| signal band | 250 kHz, OSR 64 |
| full scale | 1.0 Vpp differential at 0.6 V common mode, from 1 kOhm a side |
| output | tri-level code (code_p, code_n), registered on every rising clock edge |
| supply, temperature | 1.08 to 1.32 V, -20 to 85 C |
| supply power at tt, references counted at VDD | 0.3607 mW |
| input-referred noise, 100 Hz to 250 kHz, tt | 40.21 uVrms (.noise estimate, both integrators) |
| SNDR at -3 dBFS, 31 kHz, model, worst of five mismatch draws | 72.66 dB at the worst corner (ss_cold), 74.12 dB at tt (model bench on c1a3f23) |
| dynamic range, model, worst of five mismatch draws | 69.47 dB at the worst corner (ss_cold), 70.73 dB at tt (model bench on c1a3f23) |
| Gm*R1 after trim | 0.985 to 0.988, each of the three corners trimmed at its own temperature and supply (section Production trim for a code kept from room temperature) |
| start-up, reset release to a settled sinc3 output | 5.94 us (the sinc3 window); v1 and v2 in their settled band after 0.09 us at tt (section Power-up) |
| area | about 0.106 mm2 (budra_int1 drawn, the rest estimated) |

The model's SNDR and dynamic range come from `signoff sim signoff/budra.toml model` on commit c1a3f23, whose draws carry the first integrator's even term and whose spectra take the periodic Hann window. The other figures come from the clean-clone CI run of `.ci/run` on commit ab6bd94, on the eight cores of the build machine shared with other runs, called CI ab6bd94 below, which ended SIGNOFF PASS on both configurations, budra and budra_int1. The section Specification gives every row with its source.

## Corners

Every figure is given at three corners of process, supply and temperature. The input common mode is 0.6 V, VREFP 1.0 V, VREFN 0.2 V and IREF 10 uA at each.

| corner | MOS | resistors, capacitors and HBT | VDD | temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.2 V | 27 C |
| ss_cold | slow | worst case (wcs) | 1.08 V | -20 C |
| ff_hot | fast | best case (bcs) | 1.32 V | 85 C |

The crossed corners, which pair the MOS with the other supply end or the passives with the other process end (ss_cold_hv, ff_hot_lv, ss_cold_bcs, ff_hot_wcs), are run outside CI and reported in doc/crossed_corners.md.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | analog input | 0.6 V common mode, 1.0 Vpp differential full scale | signal input into 19 kOhm of rppd a side, which the 1 kOhm source makes 20 kOhm |
| vrefp | analog input | 1.0 V | upper DAC reference, also feeding the adders' threshold legs and the 0.48 V and 0.55 V common-mode dividers |
| vrefn | analog input | 0.2 V | lower DAC reference, with the same other loads |
| iref | current input | 10 uA into the pin, at about 0.55 V | NMOS diode mirrored to the second integrator's bias (the PFA's bias comes from the macro's own constant-gm reference) |
| clk | digital input | 0 to VDD | 32 MHz clock of the comparators and the code register |
| rst_n | digital input | 0 to VDD, active low | asynchronous reset, which clears the code register, shorts C1 and holds the second integrator |
| test | digital input | 0 to VDD, active high | trim mode (DAC at code 0, R2 and resonator legs open, second integrator held, v1 on atp and atn) |
| trim0 to trim4 | digital input | 0 to VDD, static | PFA bias code, binary with trim0 the LSB, which gives each of the PFA's three tails (21 + code) units of about 0.14 uA |
| code_p, code_n | digital output | 0 to VDD | tri-level code, +1 with code_p high (10), 0 as 00 and -1 with code_n high (01), never 11 |
| atp, atn | analog output | about 0.48 V common mode | v1p and v1n through 1 um transmission gates in test mode, disconnected otherwise, for a load of 10 MOhm or more; the whole-circuit benches load each with 1 pF, a pad with its ESD |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | |

A positive differential input (vinp above vinn) raises the share of +1 codes, and the mean code equals the input in units of full scale. The input pins draw a DC current of about 6 uA a side, because v1 sits at 0.48 V, below the input's 0.6 V common mode. The source must be 1 kOhm a side. Another source resistance changes the input resistance, and with it the gain to the code and the Gm*R1 that the trim sets.

The references feed the DAC elements, which switch between them at every clock, and every figure below was simulated with ideal supply and reference sources (section Supply and reference currents). The code outputs also drive the DAC and direct-path switches inside the macro. The logic is timed with 45 fF on each code net, which these switches and the internal wire nearly fill, so the code pins should see one small gate input placed close to the macro.

## Supply and reference currents

The average current of each pin at each corner, from the dc bench of CI ab6bd94 (whole circuit, the mean over the -0.5, 0 and +0.5 FS inputs). A negative current is one that the pin's source must sink. IREF is the 10 uA that the bench forces into the pin.

| pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD | 211.6 uA | 177.9 uA | 250.5 uA |
| VREFP | 89.9 uA | 81.3 uA | 99.4 uA |
| VREFN | -82.0 uA | -75.5 uA | -89.6 uA |

Most of the reference current, about 55 uA, flows from VREFP to VREFN through the dividers of the direct path and of the comparators' thresholds, whatever the code.
| IREF | 10.0 uA | 10.0 uA | 10.0 uA |

The currents follow the code. In the supply record's ideal run at tt (-3 dBFS at 125 kHz, doc/supply_record.md), VDD peaks at 1.8 mA at the clock edges and carries 57 fC more in a clock period for each unit of code step, VREFP peaks at 0.56 mA and VREFN must sink up to 0.44 mA, so VREFN needs a source that can sink current. No cell decouples VDD, VREFP or VREFN. The sine with 10 Ohm and 1.5 nH in series with each of VDD, VREFP and VREFN was tried (`make supply`) and stopped on 'timestep too small' in the simulator in every attempt, so the effect of a series impedance in these pins on the code is not known (doc/supply_record.md). The supply and references should be decoupled close to the macro.

## Modes and timing

| mode | test | rst_n | DAC | R2 and resonator legs | C1 | second integrator | atp, atn |
|---|---|---|---|---|---|---|---|
| conversion | 0 | 1 | from the code register | closed | free | integrating | disconnected |
| test | 1 | 1 | code 0, loaded into the register at each rising edge | open | free | held | v1p, v1n |
| reset | 0 or 1 | 0 | code 0, register cleared at once | closed with test = 0, open with test = 1 | shorted | held | v1p, v1n with test = 1, disconnected with test = 0 |

"Held" means that the second integrator's summing nodes are shorted together and held at 0.48 V, its outputs are shorted together and C2 is emptied. Cz stays connected to v1 and ends on the held summing nodes, so it carries no DC. Note that test reaches the DAC through the code register, so at least one rising edge of clk (or a reset) must follow test = 1 before the DAC is at code 0.

The comparators decide while clk is low and hold their decisions in SR latches. The logic registers the decisions on the rising edge, and the code at code_p and code_n, and at the DAC switches, is valid within 1 ns of the rising edge at the clk pin. The loop was fitted with the code reaching the DAC 1 ns after the edge, so the excess loop delay is half a period plus 1 ns. A receiving register can take the code on the falling edge of clk, where it has been stable for more than 14 ns.

| signal | timing |
|---|---|
| clk | 31.25 ns period at 50 % duty, driven in the benches with 100 ps edges through 50 Ohm |
| code_p, code_n | valid within 1 ns of the rising edge, clock tree included, with 45 fF on each code net |
| test | changed at the falling edge of clk |
| rst_n | asynchronous, changed at the falling edge, and its release reaches both registers within 2 ns |
| mode controls inside the macro | follow test and rst_n within 2 ns |

## Power-up

VREFP and VREFN must come up with VDD or after it, and never ahead of it. The DAC's element switches have their PMOS sources on VREFP and their wells on VDD, so a VREFP above VDD forward-biases those junctions. For the same reason the references must fall with VDD or before it at power-down. IREF can come up with VDD.

Hold rst_n low while the supply and the references settle, and release it at a falling edge of clk. The startup bench checks this order on the whole circuit at each corner: VDD ramps from 0 in 1 us, VREFP and VREFN rise at the same slope and stop at 1.0 V and 0.2 V, IREF ramps with VDD, a +0.5 FS input is held from the start, and rst_n stays low for 16 cycles (0.5 us) after the ramp while the clock runs.

| corner | reset release to a sinc3 output that stays within 1.5 % FS of +0.5 FS | reset release to v1 and v2 in their settled band |
|---|---|---|
| tt | 5.94 us | 0.09 us |
| ss_cold | 5.94 us | 3.44 us |
| ff_hot | 5.94 us | 0.03 us |

Figures from CI ab6bd94 (startup bench, budra_int1 extracted). 5.94 us is the sinc3 window alone (190 cycles), so the first sinc3 output is already settled. The second column is the first cycle from which the differential v1 and v2 stay within the band that each occupies over the record's last 96 cycles, widened by a tenth of its width a side, which shows how fast the loop itself starts. At tt that is 0.09 us. At ss_cold the figure is set by single excursions of v1 a few mV beyond that band at cycles 96 and 108, which belong to the loop's slow pattern at +0.5 FS rather than to the start-up, which ends by cycle 18 (0.56 us) (probes of the startup bench in CI ab6bd94). A band taken over 96 cycles is too short for that pattern. After an overload of 1.5 FS for 5 us at tt, the sinc3 output is back within 1.5 % FS of +0.5 FS after 5.94 us and v1 and v2 are back in their band after 2.66 us (overload bench, CI ab6bd94). The bias block alone starts within a 10 us supply ramp at every corner (bias_starts row). We did not run the whole circuit with ramps slower than 1 us.

## First integrator over its swing

The PFA compresses with v1's swing, so Gm*R1 falls as v1 grows. The model bench reads it from the node conductance at the trimmed code with v1 forced differentially (CI ab6bd94, models/settings). At -3 dBFS v1 peaks at about 50 mV at nominal RC and 76 mV at RC 0.8 (doc/loop.md), where the compression is still small. A reading below 0 means that the node's conductance exceeds 1/Req at that swing.

| v1, differential | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 mV | 0.985 | 0.987 | 0.988 |
| 50 mV | 0.959 | 0.965 | 0.938 |
| 100 mV | 0.844 | 0.925 | 0.777 |
| 200 mV | 0.288 | 0.849 | 0.153 |
| 300 mV | -0.187 | 0.606 | -0.540 |

## Production trim

The trim reads Gm*R1 of the first integrator from its settled DC gain in test mode, at one code after the other, and picks the highest code at or below 0.99. The code is in budra/trim.py and benches/front_end.py (gain_readings). The trim bench runs it on the macro's netlists, with the DAC's code inputs and the mode controls driven at the levels that the logic gives them in test mode, and atp and atn loaded with 10 MOhm to ground. The steps are:

1. Drive vinp and vinn through 1 kOhm a side at 0.6 V common mode and load atp and atn with 10 MOhm or more.
2. Set test = 1 with rst_n = 1 and let clk run. The DAC goes to code 0, R2 and the resonator legs open, the second integrator is held, and v1 appears on atp and atn.
3. Set the trim pins to the code, starting at 0.
4. Bracket the null: sweep the differential input from -30 mV to +30 mV in 1 mV steps (61 DC points) and read atp - atn at each. The bracket is the first pair of inputs between which the reading rises through zero. A sweep that never does counts as above 1.
5. Step the input up through the bracket in 40 uV steps, from one step below it to one step above it (28 DC points), moving the source from each point to the next, and read atp - atn at each. The gain G is the reading's rise across zero over 40 uV. A reading that falls at any step, or never rises through zero, counts as above 1.
6. Compute Gm*R1 = 1 - (Req/Rin)/G, with Rin = 20 kOhm (source and R1), RDAC = 32 kOhm and Req = Rin || RDAC = 12.3 kOhm, so Req/Rin = 32/52. A railed, negative or missing gain counts as above 1.
7. Walk up the codes. Stop at the first code that reads above 0.99 (or above 1) and pick the code before it.
8. Fail the part if no code qualifies (code 0 already reads above 0.99), if a code reads below 0.5, which means the set-up is wrong, or if the readings do not rise from one code to the next on the way.
9. Write the picked code to trim0 to trim4, set test = 0, and start conversion with a reset as at power-up.

Step 5 must move the source up in small steps and must not read two separate inputs about the null. A code above 1 latches v1 a few tens of mV from zero, on either side, and jumps between the two states at the null. Two readings near the null can then find v1 on one side, where the gain is low, and read such a code below 0.99. The step across the jump reads far above 0.99, and a reading that falls shows the unstable state between the two. On the fast process with bcs passives at 27 C and 1.2 V, code 6 lies at 1.0028 and reads 0.9995 this way, so the walk stops there and picks code 5 (0.98998, `make room` on 2993726).

The trim picks a code between 0.977 and 0.992 on every process at 27 C and 1.2 V and at each end of the supply and temperature ranges, each process with its own and with the other passives (45 runs), and in ten mismatch draws on each process at 27 C and 1.2 V. In 8 of the 45 runs the walk stopped at a code above 1 (`make room` on 2993726, doc/room_trim.md).

The specification's range of 0.95 to 0.995 holds at the code that the trim picks at the temperature and supply where it runs. A code trimmed once at 27 C and 1.2 V and kept stays below 1 over the whole supply and temperature range on every process, but it does not always stay within 0.95 to 0.995. Kept so, code 8 on the ss process with wcs passives reaches 0.99718 at 27 C and 1.32 V, and code 5 on the ff process with bcs passives reaches 0.99603 at -20 C and 1.32 V. On the tt process the kept code 6 stays between 0.9654 and 0.99247, and on either process with the other passives between 0.96623 and 0.99396 (`make room` on 3a54007, doc/room_trim.md). The one_trim_over_temperature row holds the kept code below 1 on the tt process in CI. A part that must hold 0.95 to 0.995 over the whole range on the ss or ff process is trimmed at the temperature and supply where it will run. The bench reads the codes in groups of four, so it may read up to three codes past the stop, which does not change the pick.

### Test time

We estimate the tester time from the first integrator's time constant in test mode, tau = 2*Req*C/(1 - Gm*R1), with Req = 12.3 kOhm and C = 8 pF, which is C1 (6.4 pF) with the v1 damping network's 1.6 pF across it. Each reading is taken once v1 has settled to 0.1 %, about 7 tau. That is far finer than the trim needs, because a gain error e moves the Gm*R1 reading by only (1 - Gm*R1)*e. A code takes 89 readings in the trim as written (61 points for the bracket and 28 for the staircase).

| Gm*R1 | tau | one reading, 0.1 % | one code, 89 readings |
|---|---|---|---|
| 0.9 | 1.97 us | 13.6 us | 1.21 ms |
| 0.99 | 19.7 us | 136 us | 12.1 ms |

The trim picks codes 6, 10 and 8 at tt, ss_cold and ff_hot in CI ab6bd94, so a tester reads 8 to 12 codes. With every code at the 0.9 figure that is 10 ms, and with every code at the 0.99 figure 0.15 s. A walk like the one at tt, with codes 0 to 6 rising evenly from 0.906 to 0.985 and the stopping code given the time of a 0.99 code, takes about 34 ms.

This is an estimate, not a measurement. It assumes single-pole linear settling from one reading to the next, a source and meter that settle faster than v1, no time for averaging the meter's reading, and the bracket found by the 61-point sweep. A successive-approximation search for the 1 mV bracket, about 6 readings, would cut every per-code figure to about 40 %. Cz (240 fF a side) also loads v1 in test mode and makes every time about 2 % longer. The times in the table are lower bounds, because C leaves out the capacitance of the PFA's devices and wiring on each v1 node (about 0.84 pF a node at tt in the model bench's fit, doc/model.md) and the pin and tester capacitance on atp and atn. Half of each node's capacitance to ground adds to C.

## Specification

The table below holds every row of the specification's limits, budra_int1's own row and the project's own rows, with each row's figure at every corner of the final CI run. "Model" rows (sndr, sndr_stretch, dr_stretch, pulse_response) come from the real-number model with the settings that the model bench measured at that corner. Every other row is simulated in ngspice, except the logic rows (Icarus, Verilator and the OpenROAD flow, which times its own slow and fast corners). Benches that list budra_int1 simulate its extracted layout with the fingers merged, and the other blocks are schematics with estimated wire loads. doc/results.md holds signoff's own table of the same run. At tt the dc row's 0 FS case also runs one fixed-seed mismatch draw of the whole circuit, trim included, and takes the worse of the two (0.227 % FS, from the draw). The gmr1_trimmed row trims at each corner's own temperature and supply.

<!-- begin: generated by make results (tools/results.py) -->
Generated by `make results` (tools/results.py) from the values.csv of the clean-clone CI run of ab6bd94 (CI ab6bd94): the figure of every row at each corner, with all of a row's cases at that corner. 'netlist' is signoff's word for what the benches simulated; every bench that lists budra_int1 simulates its extracted layout with the fingers merged, and signoff's models configuration calls that 'schematic' too.

'-' marks a corner at which the run gave the row no figure: a row that names its corners, or one with samples, which signoff runs at tt.

| row | limit | tt | ss_cold | ff_hot | unit | netlist |
|---|---|---|---|---|---|---|
| gmr1_trimmed | at least 0.95, at most 0.995 | 0.985 | 0.9867 | 0.9878 |  | schematic |
| trim_step | at most 0.03 | 0.0147 | 0.01713 | 0.01431 |  | schematic |
| gmr1_spread | at most 0.01333 | 0.008561 (sigma/mean of 30 samples) | - | - |  | schematic |
| comparator_offset | at most 8 mV | 3.482 (sigma of 30 samples) | - | - | mV | schematic |
| dc_accuracy | at most 1.5 % FS | 0.013 (-0.5 FS), 0.227 (0.0 FS), 0.013 (0.5 FS) | 0.231 (-0.5 FS), 0 (0.0 FS), 0.23 (0.5 FS) | 0.255 (-0.5 FS), 0 (0.0 FS), 0.254 (0.5 FS) | % FS | schematic |
| sine_typical | at most 1.5 % FS | 0.082 | - | - | % FS | schematic |
| supply_power | at most 0.75 mW | 0.3607 | - | - | mW | schematic |
| input_noise | at most 45 uVrms | 40.21 | - | - | uVrms | schematic |
| int2_phase_margin | at least 45 deg | 74.03 | 72.57 | 76.57 | deg | schematic |
| int2_cm_phase_margin | at least 45 deg | 57.11 | 57.52 | 54.78 | deg | schematic |
| pfa_cm_phase_margin | at least 45 deg | 81.68 | 79.98 | 87.09 | deg | schematic |
| startup | at most 20 us | 5.938 | 5.938 | 5.938 | us | schematic |
| sndr | at least 72 dB | 74.18 | 72.46 | 73.52 | dB | schematic |
| sndr_stretch | at least 76 dB (stretch) | 74.18 | 72.46 | 73.52 | dB | schematic |
| dr_stretch | at least 78 dB (stretch) | 70.9 | 69.5 | 75.39 | dB | schematic |
| model_agreement | at most 1 % FS rms | 0.006 | - | - | % FS rms | schematic |
| logic_bench | at most 0 | 0 | - | - |  | configured |
| logic_reset | at most 0 | 0 | - | - |  | configured |
| logic_setup_slack | at least 0 ns | 0.1146 | - | - | ns | configured |
| logic_hold_slack | at least 0 ns | 0.2057 | - | - | ns | configured |
| logic_route | at most 0 | 0 | - | - |  | configured |
| overload_recovery | at most 20 us | 5.938 | - | - | us | schematic |
| pulse_response | at most 4.79 % | 4.546 | 4.77 | 2.98 | % | schematic |
| int2_dc_gain | at least 60 dB | 66.11 | 67.37 | 61.68 | dB | schematic |
| v1_node_passive | at least 0 | 0.0395 | 0.0365 | 0.0415 |  | schematic |
| adder_direct_settled | at least 97.8 % | 98.83 | 98.19 | 99.3 | % | schematic |
| bias_starts | at least 2 uA | 4.989 | 3.575 | 7.257 | uA | schematic |
| logic_netlist | at most 0 | 0 | 0 | 0 |  | schematic |
| clock_to_dac | at most 1 ns | 0.6272 | 0.9017 | 0.479 | ns | schematic |
| one_trim_over_temperature | at most 0.999 | 0.9925 | - | - |  | schematic |
| int1_trim_step | at most 0.03 | 0.01469 | 0.01544 | 0.01417 |  | extracted budra_int1 |
<!-- end: generated by make results -->

These rows and parts are not met or not closed:

- The stretch rows sndr_stretch (76 dB) and dr_stretch (78 dB) are missed at every corner. They are printed and gate nothing. The noise of 38 to 41 uVrms over the SNDR's bins alone limits SNR at -3 dBFS to about 76 dB, the worst draw of the comparators' offsets and the DAC's levels costs up to 2.4 dB more, and at zero input the tri-level loop sits in a dead zone, which sets the dynamic range.
- At the crossed corner ss_cold_bcs (ss, -20 C, 1.08 V, bcs resistors and capacitors) the largest step between trim codes is 0.0448 against 0.03, between codes 30 and 31 where Gm*R1 is 1.42 to 1.47. Steps exceed 0.03 only above code 27, and the codes that the trim can pick there step at most 0.011 (`make crossed` on 0b263bf, outside CI).
- The pulse_response row holds the model within 4.79 % of the transistors' open-loop pulse response, the least difference that a 1 dB loop change made in the first cut's loop study. The same study of the current loop gives 3.53 %, which the model misses at tt (4.55 %) and ss_cold (4.77 %) (doc/model.md).
- The second integrator's gain falls with its output swing: at ff_hot_lv 61.0 dB at balance and 50.3 dB at +-0.3 V differential, with saturation at +-0.41 V, because the cascodes and the output PMOS enter triode. The int2_dc_gain row reads the gain at balance. The loop keeps v2 at 0.6 of its first swing for that reason, about 0.21 V peak at nominal RC, but its peaks still reach the compression (doc/loop.md).
- On transistors at the crossed corner ff_hot_lv (budra_int1 extracted, the other blocks schematic), 4096-code records at -3 dBFS read the SNDR with the .noise estimate at 74.16 dB without mismatch and at 72.01 to 74.59 dB on five draws of every device, with HD2 up to -77.6 dBc on a draw (doc/crossed_sine.md). The noise estimate alone limits it to 75.5 dB there, and one record's SNDR spreads by about 0.8 dB (doc/model.md), so the margin on the 72 dB row is thin.
- The long transistor sine record and the supply record with a series impedance in each pin stopped on 'timestep too small' in every attempt (doc/long_record.md, doc/supply_record.md).
- The clean-clone CI run of e8e1a10 took 1509 s of wall time on eight cores shared with three long transistor records, and 7208 s of CPU. On two cores it took 5340 s against the 30-minute aim (CI f0e3994).

## Area

budra_int1 is drawn and takes 54,980 um2, signoff's area of the drawn core in CI ab6bd94. The other blocks are not drawn, and their areas are estimates from their devices by tools/area_estimate.py, which follows the instances from budra down through cells/*.spice. The rules are:

- MOS: each finger's W/nf by L, grown by a 0.38 um contact strip along L (once more at the row end) and by the two 0.18 um gate end caps along W, then doubled for spacing, wells, dummies and wiring
- rppd: the strip's width plus 0.36 um of pSD enclosure, by its length plus a 0.6 um contact head at each end, doubled for spacing and wiring
- cap_cmim: the plate with a 1 um margin on every side
- standard cells: their LEF area over the logic flow's placement density of 0.5

| block | instances | estimate, um2 | counted in the total, um2 |
|---|---|---|---|
| budra_bias | 1 | 1,312 | 1,312 |
| budra_int1 | 1 | 10,856 | 54,980 (drawn) |
| budra_int2 | 1 | 31,348 | 31,348 |
| budra_dac | 1 | 3,659 | 3,659 |
| budra_adder | 1 | 13,981 | 13,981 |
| budra_cmp | 2 | 219 | 219 |
| budra_logic | 1 | 573 | 573 |
| total | | | 106,072 |

Figures from `python3 tools/area_estimate.py --drawn budra_int1=54980` on the cells of commit 9034b31. Most of the second integrator's area is rppd, chiefly the two 2 MOhm gate-bias legs and the resonator's 1 MOhm legs, and the adder is rppd alone.

The total of about 0.106 mm2 is an estimate and counts neither the floorplan, the wiring between blocks, nor the power grid. The same rules give budra_int1 10,856 um2, a fifth of its drawn area, because the drawn core spends most of its area on routing channels and one Metal4 spine a net. If the other blocks were drawn in budra_int1's style, the same ratio would put them at about 0.26 mm2 and the macro at about 0.31 mm2. The logic flow's stand-alone layout of budra_logic is 99.8 by 98.3 um, a die set by the platform's power ring and TopMetal straps rather than by its 22 cells (272 um2).

## Curves

![SNDR against input level](sndr_amplitude.png)

SNDR against input level from the model, at tt and at the worst corner, from the settings that the model bench measured in CI ab6bd94 (`make plots` on those settings; models/settings now holds those of c1a3f23), with the mismatch draws left out.

![output spectrum](model_spectrum.png)

Output spectrum of the model at tt at -3 dBFS, 2^15 codes with a Hann window, with the quantization noise shaped out of the band.

![Gm*R1 against trim code](gmr1_codes.png)

Gm*R1 against the trim code at tt, ss_cold and ff_hot, from the trim bench's node-conductance sweep in CI ab6bd94.

![budra_int1 layout](budra_int1_layout.png)

The drawn first integrator, budra_int1, with the PFA pairs, the interleaved trim tails, R1 and the four C1 units.

## What is not covered

- Chopping of the PFA and the Q channel are later work.
- The model leaves several effects out, and the [model notes](model.md) list them.
- The noise figure is an estimate from .noise at tt, because ngspice has no periodic noise analysis and its devices are silent in transient.
- Clock jitter, duty cycles other than 50 % and supply noise were not simulated, and the record with a reference and supply impedance has not run through.
- The tri-level loop has a dead zone. A DC input below about 170 uV differential leaves the code at 0 (Loop and signal scaling, section Small inputs), and the dynamic range of the stretch row would need dither or more quantizer levels.
