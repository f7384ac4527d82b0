# Real-number model

The model is a SystemVerilog description of the modulator in real numbers, built by Verilator (`make model`). The quantizer logic in it is rtl/budra_logic.sv itself. Every analog block is one module in models/ whose body is its node equation, advanced in fixed substeps of 1/100 of the clock period (312.5 ps). Each module reads the other modules' outputs from the last substep edge, so the whole is an explicit Euler solution of the loop's nodes. The model takes its settings from the block benches at the corner where it runs and gives the SNDR and dynamic-range rows on records far longer than the transistor benches can afford.

A small C++ main (models/budra_model_main.cpp) flips the testbench's strobe once a substep and evaluates the model, and the testbench turns each flip into one tick pulse, so Verilator builds the model without its timing scheduler and evaluates it once a substep. A run of 2^15 + 512 cycles took 1.1 to 2.0 s with the timing scheduler and takes 0.27 to 0.50 s now (the binary alone with the tt settings, five runs each, interleaved on the shared build machine, commit bba4f13). The code files of `make run`, of a DC input and of a -60 dBFS tone were the same sample for sample. `make run` as a whole went from 3.5 s to 1.8 to 2.3 s, most of which is now Python loading scipy through budra/loop.py.

## Modules

| module | file | equation |
|---|---|---|
| PFA integrator | budra_pfa_integrator.sv | (2 C1 + Cz + Cp) dv1/dt = vin/Rin + Idac - G(v1) v1 - (v1 - sum)/R2 + out/Rg - v1/Rg,load - 2 (v1 - vd)/Rd + Cz dsum/dt, with Cd dvd/dt = (v1 - vd)/Rd |
| second integrator | budra_integrator2.sv | (Cz + C2 + Cs) dsum/dt = (v1 - sum)/R2 + Cz dv1/dt + C2 da/dt, where a = A(s) sum is the amplifier's share of -v2 and A(s) = -A (1 + s/zc)/(1 + s/pc) (1 + s/z) / ((1 + s/p1)(1 + s/p2)), p1 = 2 pi GBW / A, passed through the amplifier's measured DC transfer; -v2 = a - Zout(s) i, with i the adders' current into v2 |
| adder | budra_adder.sv | node = w2 v2 through the measured node time constant, plus -2 (VREFP - VREFN) wd times the direct switches' level through a time constant of its own, minus (upper) or plus (lower) the threshold, plus the comparator's kicks at the precharge and at the evaluation |
| comparator | budra_comparator.sv | above = node > offset, with the node of the edge at which the clock fell, held for a period. The offset is the trip point that benches/offset.sp finds |
| DAC | budra_dac.sv | Idac is the measured Norton current of each of the four element states (+1, -1 and the two ways of taking code 0), switched at the clock-to-DAC delay after the rising edge, with the share of a substep on each side of the switch. The direct path's level switches with it |
| noise | budra_noise.sv | white, Gaussian, held for a clock period, with the .noise estimate spread evenly over the SNDR's noise bins |
| analog part | budra_analog.sv | the modules above, wired as in cells/budra.spice |
| modulator | budra_model.sv | budra_analog and budra_logic, whose decisions can be forced (open-loop pulse mode) |
| testbench | budra_model_tb.sv, budra_model_main.cpp | clock, reset, input and records |

All voltages are differential and every element is that of one side, so a capacitor across v1p and v1n counts twice. The element drives come from budra_logic, which takes the two code-0 states in turn (turn), as in the circuit. The first integrator is H(s) = 1/(2 R1 C1 s + 1 - Gm R1) in this form, with R1 = Req = Rin || RDAC and the node conductance G = (1 - Gm R1)/Req. The PFA's compression enters through G, which is read at five swings of v1 and taken as piecewise linear in v1 squared, so the node current is its integral. The damping network (20 kOhm and 1.6 pF across v1) has a state of its own. Reset and test short C1, and C2 by the differential shorts, as the logic's outputs say. Test opens R2 and the resonator legs, and Cz stays connected as in the cell.

### Timing

A state that a module writes at a substep edge is the node's value at that edge, and an input that it reads there (the input voltage, the DAC current) is the average over the substep that ends there. The clock changes just after a substep edge. The comparators decide on the node of the edge at which the clock fell. The DAC and the direct path follow the code register within the same edge, so the substep that starts at the rising edge already holds the share 1 - delay/STEP of the new level, and the next ones 2 - delay/STEP and so on up to 1. The tests place the switch from the charge over the ten substeps after each code change, and find it at the set delay to within 1 fs for 0 to 1.1 ns.

Before commit ec58454 the comparators took the node one substep before the falling edge, and the DAC could not switch earlier than two substeps (625 ps) after the rising edge. Every delay below that gave the same codes, so the measured 0.2 to 0.47 ns never reached the loop.

With `+trace=FILE` the testbench writes one line a substep with the clock, the code, v1, v2, the adder nodes, the input, the DAC current and the direct path's level (budra/model.py, TRACE_COLUMNS).

## Open-loop pulse mode

For a comparison of the loop filter with the transistors, pulse_response in budra/model.py opens the loop at the quantizer. The comparators still take their nodes but no longer decide. After reset is released at a falling edge, decision k = 0, 1, 2 ... is code 0 (above_hi = 0, above_lo = 1), except decision 8, which is the pulse's level (+1 with both high, -1 with both low), and decision 9, which is +pulse_after (0 unless given, -1 for the model bench's comparison). budra_logic registers it at the next rising edge, and the DAC and the direct path switch as in conversion. The input and the noise are zero. The result holds the upper and lower adder nodes, thresholds included, that the comparators took at decision 8 (the last before the pulse reaches the DAC) and at the decisions after it.

| testbench plusarg | meaning |
|---|---|
| +pulse=LEVEL | open loop, with LEVEL (-1, 0 or +1) at decision pulse_at; 0 leaves the loop open at code 0 throughout |
| +pulse_at=K | decision of the pulse |
| +pulse_after=LEVEL | the decision after it |
| +nodes=FILE | one line a decision: its number, the upper node and the lower node in V |

The tests hold the mode to two known answers. With v2's weight at zero and the DAC switching three whole substeps after the clock, as the adder bench's code edge does, the first node after the pulse is the threshold less exactly the direct step's settled share. With the second integrator's bandwidth divided by 3 the response moves about 170 times more than with twice the substeps (`make model MODEL_DIR=build/model/substeps_200 MODEL_SUBSTEPS=200`), so the substep resolves it.

With the tt settings, a +1 pulse takes v1 down by 51 mV within its period, and a -1 pulse after it brings v1 back to within 3 mV. v2 swings to about -0.2 V at the second decision and settles near -0.08 V.

## Settings

benches/model.py measures every setting at the corner through the header and netlist that signoff gives it, and writes them to model.settings in its run folder. The model stops on any setting that is missing. models/settings holds the three corners' files, for `make run` and the datasheet curves. `make settings` copies them from a sign-off run.

| setting | from |
|---|---|
| gmr1, gmr1_50mv to gmr1_300mv | production trim at the corner, then the node conductance at the trimmed code with v1 forced at 0, 50, 100, 200 and 300 mV differential (front_end.admittance_sweep) |
| rin | R1 as the netlist from signoff holds it, the chain of rppd pieces from vinp to v1p in budra_int1, and the 1 kOhm source |
| c1, r2, rg, rg_load, r_damp, c_damp, cz, adder_v2_leg | an operating point and an .ac point of each drawn element's geometry at the corner (the MIM units, the R2 line, the T network's three arms, the damping resistor, an adder's v2 leg) |
| c_v1_parasitic | the capacitance on each v1 node beyond C1, Cz and the damping network, fitted to the .ac susceptance of the v1 nodes (below) |
| int2_gain_db | benches/int2.sp, the amplifier's gain at 1 Hz with the adders as load |
| int2_gbw, int2_pole2, int2_zero_inverse, int2_coupling_zero, int2_coupling_pole, c_sum, c2 | fitted to the integrator's ac responses from benches/int2.sp (second integrator, above) |
| int2_zout and its zeros and poles | fitted to the integrator's output impedance from benches/int2.sp |
| int2_out_100mv to int2_out_1200mv | the open-loop amplifier's output at linear outputs of 0.1 to 1.2 V, from a DC sweep of its input with the adders' legs as load (benches/model.py, INT2_OPEN), as the mean of both signs |
| adder_tau, adder_direct_settled, adder_v2_weight, adder_direct_weight, adder_threshold, adder_clock_to_code, adder_kick_area, adder_kick_time, adder_fall_kick_area, adder_fall_kick_time | benches/adder.py, the adder nodes with the comparators, the DAC's direct switches and their drivers |
| dac_minus, dac_zero, dac_zero_swapped, dac_plus | budra_dac in each element state with v1p and v1n held at 0.48 V, without mismatch; each mismatch draw replaces them |
| offset_hi, offset_lo | zero; each mismatch draw replaces them with the trip points of benches/offset.sp (a 10-step search) |
| pfa_even | the term in v1 squared of the first integrator's static transfer in test mode, a DC sweep of the input over +-30 mV read at v1 two codes below the trimmed one (front_end.static_transfer, model.even_term, fitted over \|v1\| up to 0.1 V); about zero without mismatch, and each draw reads it on a draw of the first integrator with its DAC |
| clock_to_dac | benches/logic_tran.sp, the mapped logic driving budra_dac, timed at the centroid of the DAC's current step |
| noise_vrms, noise_band | .noise at the trimmed code over the SNDR's noise bins, and the width of that band (below) |
| req | the trim's Req, in which the Gm*R1 readings are expressed |
| rail | the corner's supply, the most that v1 can swing differentially |

A mismatch draw is taken by the corner's header with the kit's mismatch sections in place of its corner sections and a fixed seed (ngspice.mismatch_header). Draw n (1 to 5) takes seeds 91 + 10 n, 92 + 10 n, 93 + 10 n and 94 + 10 n for the upper comparator, the lower comparator, the DAC and the first integrator. The settings file holds the settings without mismatch and, as drawN.name lines, the five draws' comparator trip points, DAC currents and even terms (read_draws in budra/model.py). The static transfer is read two codes below the trim because above Gm*R1 = 1 the first integrator latches and the sweep jumps across v1 = 0; the term moved 3 % over codes 5 to 7 on the crossed sine records' draws at ff_hot_lv. The sine bench and the long record measure the settings at tt without mismatch, because their transistor runs have none.

### R1

The schematic draws R1 as one 73.7 um strip, and the layout as two 36.85 um halves in series (a common centroid), each with its own heads. The extracted R1 is 70 Ohm larger at tt (19,075 against 19,005 Ohm), and Rin 0.35 % larger. The model bench used to simulate the schematic's strip while every bench that lists budra_int1 simulates the layout, which made the model's gain 0.3 % too high (see the sine comparison). r1_pieces now reads the chain from the netlist that signoff gives, so the model follows whichever of the two is simulated.

### v1 capacitance

The model's admittance of v1 is v1_admittance in budra/model.py, written from the node equations above: C1, Cz to the summing node with the second integrator's gain and bandwidth, the damping network, R2, the resonator leg, G and c_v1_parasitic. The tests check it against the Verilator model itself (the open loop at code 0 with a sine at the input) to 1 % at 0.25, 1 and 4 MHz. front_end.node_admittance reads the v1 nodes by .ac in conversion at the trimmed code, and c_v1_parasitic is the least-squares fit of the relative susceptance error from 0.25 to 5 MHz. The .ac reading is across v1p and v1n, which the model's units double.

| corner | c_v1_parasitic | largest susceptance error left, 0.25 to 5 MHz |
|---|---|---|
| tt | 0.837 pF | 0.79 % |
| ss_cold | 0.809 pF | 0.42 % |
| ff_hot | 0.878 pF | 1.93 % |

These are the model bench's figures on commit ed074ac (`signoff sim`, budra_int1 extracted, the other blocks schematic). The largest error sits at the low end of the band, where the second integrator and the resonator leg carry most of the susceptance. The 30 fF wire estimate that c_v1_parasitic replaces left the model's susceptance 5.1 to 5.9 % low over the band (15.88 against 16.74 pF at 1 MHz at tt, node_admittance bench on commit ec58454). Most of the difference is the PFA's devices.

### Second integrator

The amplifier's DC gain comes from the int2 bench at 1 Hz. Everything else of the second integrator is fitted to what the int2 bench measures at the corner, because a single pole with the loop study's 50 fF on the summing nodes made the integrator twice as fast in the loop as the transistors (see doc/failures.md). The bench writes the integrator's ac response from v1 to v2 and to the summing nodes, with the adders' legs as load, and its differential output impedance with v1 held.

- fit_int2 takes GBW, the second pole, a zero, the step that the first stage's coupling capacitors give (zc, pc), the summing node's capacitance Cs and an effective C2 (within 30 % of the drawn MIM), and fits the two responses from 1 kHz to 100 MHz in log magnitude and phase.
- fit_output_impedance fits Zout(s) = R0 (1 + s/zl)/(1 + s/pl) (1 + s/z) / ((1 + s/p1)(1 + s/p2)) from 10 kHz to 100 MHz. The first term carries the integrator's loop gain, which falls at low frequency.
- The adders' v2 legs return to the comparator nodes, not to the fixed level of the bench, so budra_analog feeds the second integrator (node_hi + node_lo)/Rleg, and v2 moves by Zout(s) times that current. The summing node sees only the amplifier's share through C2, because the measured impedance already holds C2's feedback.

- The amplifier's output passes through its DC transfer, which the model bench reads from a sweep of the open-loop amplifier's input (+-3 mV) with the adders' legs as load. The settings give the output at linear outputs of 0.1 to 1.2 V, the mean of both signs, and the model interpolates between them and holds the last beyond. Without mismatch the transfer is odd, so it adds odd harmonics and the clipping of v2 only.

The bench fails if either fit leaves more than 10 % of its reading over its band. The figures of the model bench at each corner (`signoff sim signoff/budra.toml model` on commit 9034b31):

| corner | GBW, p2 (fitted) | Cs | C2 effective (98 fF drawn at tt) | fit error, response | fit error, impedance |
|---|---|---|---|---|---|
| tt | 45.1 MHz, 121 MHz | 566 fF | 100.2 fF | 4.9 % | 4.6 % |
| ss_cold | 58.7 MHz, 121 MHz | 579 fF | 109.9 fF | 4.9 % | 5.8 % |
| ff_hot | 72.3 MHz, 113 MHz | 553 fF | 90.8 fF | 3.9 % | 2.7 % |

| corner | output at 0.1 V | at 0.2 V | at 0.3 V | at 0.4 V | at 0.6 V | at 1.2 V |
|---|---|---|---|---|---|---|
| ff_hot | 0.099 V | 0.189 V | 0.259 V | 0.310 V | 0.377 V | 0.479 V |

The poles and zeros are those of a fit, not of the circuit. The comparator's precharge at the rising edge moves each adder node's difference by about 0.4 of itself for about a nanosecond, and its evaluation at the falling edge, after the decision, moves it back by about as much. The adder bench reads each move's area over the difference (0.47 to 0.49 ns at the rising edge, -0.44 to -0.45 ns at the falling edge) and its mean time after the edge (1.26 to 1.46 ns and 1.82 to 1.90 ns), and the model adds an exponential of that area and time at each edge, which pulls v2 through Zout too. With v2 at half its first swing, the model's pulse response at tt differed from the transistors' by 5.26 % without the falling edge's move and by 4.94 % with it.

### Input noise

front_end.noise runs .noise on the front end in conversion at the trimmed code, with the second integrator active as in node_admittance (10 GOhm across each C2 for its DC point), and takes the output at v2, referred to the input. So the second integrator's amplifier and R2 count through the loop filter, where the earlier bench shorted C2 and read v1. The noise bench prints the row's band, 100 Hz to 250 kHz, and the SNDR's noise bins, bin 2 to the band edge of a 2^15 record with half a bin on either side (1.46 to 250.49 kHz, sndr_band in budra/model.py). The model's setting is the latter, spread white over that band.

| figure | tt |
|---|---|
| noise.irn_uvrms, 100 Hz to 250 kHz (the row) | 40.21 uVrms |
| noise over the SNDR's bins | 38.53 uVrms |
| the same, C2 shorted and v1 read (before) | 36.5 uVrms over 100 Hz to 250 kHz |

The figures are from `signoff sim signoff/budra.toml noise --corner tt` on commit 66d494d (budra_int1 extracted). We ran a copy of that run's deck by hand with the sweep taken to 10 MHz and the spectrum written. The input-referred density falls as 1/f from 751 nV/rtHz at 100 Hz and 244 nV/rtHz at 1 kHz to a floor of about 70 nV/rtHz from 30 to 150 kHz. It rises again to 82 nV/rtHz at 250 kHz, where the gain from the input to v2 falls (from 362 at low frequency, with a peak of about 700 near 100 kHz, to 91) and the second integrator's noise shows. The model bench reads the SNDR band at 38.51, 37.94 and 41.30 uVrms at tt, ss_cold and ff_hot (commit ed074ac). The test of the model's noise puts 2 mVrms in and reads it back over the SNDR's bins 0.07 dB low, with a spread of 0.05 dB on the mean of sixteen seeds.

## Figures

The model bench runs the model, at the corner's settings, on five mismatch draws of the comparators, the DAC and the first integrator's even term (Settings):

- model.sndr_db: the worst draw's SNDR for a -3 dBFS tone on the odd bin nearest 31 kHz, 2^15 codes after 512 cycles of settling (256 bins in band), Hann window, signal over the rest of the band (budra/spectrum.sndr). Each draw's figure averages the noise power of noise seeds 1, 2 and 3. The bench prints every draw's figure and the spread.
- model.dr_db: the worst draw's full scale over the input level at which SNDR falls to 0 dB, interpolated in a sweep from -100 to -40 dBFS in 5 dB steps with noise seed 1 (budra/spectrum.dynamic_range). A level whose code never leaves 0 reads minus infinity, and the crossing below such a level is taken with SNDR falling 1 dB a dB.
- model.idle_tone_dbfs: the largest in-band line of the code, DC bins left out, for DC inputs of 1e-4, 2e-4, 3e-4, 5e-4, 7e-4 and 1e-3 FS over the five draws (budra/spectrum.idle_tone).
- model.pulse_error_pct: the worst difference of the model's open-loop pulse response from the transistors' over twelve decisions, in % of the transistors' peak (next section).
- sine.model_agree_pct_fs: rms difference of the sinc3 outputs of the model and of the transistor run on the same -3 dBFS, 125 kHz input from reset release, in % of full scale.

`make run` runs the model at tt (or at CORNER) from models/settings, which `make settings` copies from the final CI run's model bench, and prints the same SNDR figure, worst of the draws, each over noise seeds 1 to 3, with the spread.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trimmed code | 6 | 10 | 8 |
| SNDR of the draws | 74.12, 74.45, 74.31, 75.45, 74.34 dB | 72.89, 72.66, 73.02, 74.85, 72.68 dB | 73.74, 73.77, 73.23, 74.59, 73.74 dB |
| model.sndr_db (spread) | 74.12 dB (1.33 dB) | 72.66 dB (2.20 dB) | 73.23 dB (1.37 dB) |
| even term of the draws, 1/V | -0.017, 0.004, 0.042, 0.026, -0.000 | 0.016, -0.019, 0.038, -0.010, -0.014 | -0.053, -0.004, 0.059, 0.060, 0.006 |
| DR of the draws | 74.84, 70.73, 73.55, 75.90, 72.81 dB | 73.05, 69.47, 72.65, 71.46, 70.44 dB | 71.41, 76.89, 76.92, 76.33, 75.92 dB |
| model.dr_db (spread) | 70.73 dB (5.16 dB) | 69.47 dB (3.58 dB) | 71.41 dB (5.51 dB) |
| largest idle tone | -82.3 dBFS at 11.7 kHz (0.0001 FS) | -77.4 dBFS at 11.7 kHz (0.0001 FS) | -74.0 dBFS at 5.9 kHz (0.0003 FS) |
| model.pulse_error_pct | 4.55 % | 4.77 % | 2.98 % |

These are the model bench's figures from `signoff sim signoff/budra.toml model --corner tt,ss_cold,ff_hot` on commit c1a3f23 (budra_int1 extracted, the other blocks schematic), whose settings files models/settings holds. The sndr row holds with 0.66 dB at ss_cold, where the worst draw sits 2.2 dB below the best. Both stretch rows are missed. Draw 2 sets the worst dynamic range at tt and ss_cold. An even term of 0.05/V, the largest that a draw reads, moves the second harmonic of the nominal settings by less than 0.1 dB; the model needs about 5/V for -79 dBc (tests/test_model.py holds 20/V above the clean case by 10 dB).

The corrections moved the SNDR at tt as follows, each step on the previous settings:

| step | SNDR at tt |
|---|---|
| settings of the CI run of 99ddfa6, model of 670e3ac, mean of noise seeds 1 to 5 | 75.45 dB |
| comparator offset as the trip point (96c91af) | 74.70 dB |
| DAC and comparator timing (ec58454) | 74.61 dB |
| new bench run: v1 capacitance, noise over the SNDR's bins, R1 as drawn (settings of 9b1b965) | 74.24 dB |
| five mismatch draws, one DAC zero state (1130302), worst draw | 65.49 dB |
| code-0 states in turn, second integrator fitted, Miller capacitors at 50 fF, adders on v2 (ed074ac), worst draw | 74.78 dB |
| v2 and the comparators' unit at 0.6, the amplifier's DC transfer and the evaluation kick (ab6bd94), worst draw | 74.18 dB |
| the first integrator's even term in the draws, periodic Hann window (c1a3f23), worst draw | 74.12 dB |

## Open loop against the transistors

The model bench runs benches/pulse.py beside the model: the whole modulator on transistors at the trimmed code, without mismatch, with the comparators' outputs cut from the logic and the logic's inputs forced. Decision 8 after reset release is +1 and decision 9 is -1, every other decision code 0. The real logic registers them and switches the DAC and the direct path. Both take the adder nodes at the falling clock edge at the comparators, decision 8 and the twelve after it, and the model runs the same sequence (pulse_response with then = -1) from the bench's settings without mismatch. A single pulse would take v2 far into the amplifier's compression with the loop open, while a pulse and its opposite keep it within its linear range.

The row pulse_response holds the worst difference at every corner to 4.79 % of the transistors' peak. That limit is the least pulse difference that a single change of the loop costing 1 dB of SQNR made in the first cut's loop study. The same study of the current loop (`make pulse-limit`, doc/loop.md) gives 3.53 %, set by Gm*R1 0.0425 low, which the model meets at ff_hot but not at tt and ss_cold (signoff/pending). tests/test_pulse_row.py checks, on a record of the tt run, that a third of the second integrator's gain-bandwidth reads about nine times the limit. The differences left are largest at the second decision after the pulse, where the direct path's two-level step has just landed (about 4 mV of 88 at tt and ss_cold). About 2.3 mV of that does not shrink with the comparators' unit, which is why the unit went to 0.6 and not to half of the first cut's (doc/failures.md).

### At a crossed corner

The loop study's single-pole picture flagged fast passives with a slow amplifier at low supply, so the model bench runs at ff_hot_lv (ff, 85 C, 1.08 V, passives bcs), outside CI (`signoff sim signoff/crossed/budra_crossed.toml model --corner ff_hot_lv` on commit c1a3f23). The draws read 72.64, 73.34, 72.73, 74.99 and 72.81 dB, the dynamic range 71.66 dB at worst, and the pulse response differs from the transistors' by 2.79 % of the peak, within the row's 4.79 %. With the first cut's loop it differed by 7.60 % there (commit e495546), 12 mV of 159 at the second decision after the pulse, where the comparators' evaluation at the falling edge, which the model did not have then, moves the nodes.

## Model against the transistor sine

The sine bench (`signoff sim signoff/budra.toml sine --corner tt`, commit 9b1b965, budra_int1 extracted) reads model.model_agree_pct_fs = 0.018 % FS. On commit 66d494d, before R1 was read as drawn, it read 0.113 % FS on the same transistor record. Sine fits of the sinc3 outputs over that record put the model's amplitude 0.31 % above the transistors'. We ran the model against the transistor record with one setting changed at a time:

| setting changed | model gain against the transistors | agreement |
|---|---|---|
| none (settings of 66d494d) | +0.31 % | 0.113 % FS |
| c_v1_parasitic to zero | +0.30 % | 0.109 % FS |
| C1 up 1 % | +0.31 % | 0.113 % FS |
| adder v2 weight up 5 %, direct weight up 10 %, threshold up 10 % | +0.31 % each | 0.113 % FS |
| second integrator's bandwidth down 20 %, R2, Rg up 2 %, C2 up 5 % | +0.31 % each | 0.113 to 0.116 % FS |
| clock to DAC doubled | +0.31 % | 0.112 % FS |
| one DAC level current up 0.3 % | +0.15 % | 0.09 to 0.10 % FS |
| Rin up 0.35 % (20,074.8 Ohm, R1 as drawn) | -0.04 % | 0.018 % FS |

Only Rin and the DAC levels set the gain at 125 kHz, and the difference was the measurement of R1 (see R1 above), not the v1 capacitance. Over the 490 cycles of that record the transistors give code 0 in 45.7 % of the cycles and the model in 48.2 % (46.9 % before the R1 correction, 49.0 % with the model of 670e3ac and the 30 fF estimate).

### One record at ff_hot_lv

A transistor sine record is silent and one realization of the quantization noise, so its SNDR scatters from record to record as the model's does from seed to seed. `make record-spread` (tools/record_spread.py) runs the model on the crossed sine records' case, 4096 codes after 256 cycles at -3 dBFS and 31.25 kHz, over 32 realizations, each with a dither 40 dB below the noise estimate, and adds the estimate as power as the transistor bench does. From the settings of the ff_hot_lv model bench above (`python3 tools/record_spread.py build/model_bench_lv/spec/model/ff_hot_lv/model.settings --draw N` on c1a3f23):

| case | SNDR without noise: power mean, standard deviation, lowest | with the noise estimate: power mean, lowest |
|---|---|---|
| no mismatch | 75.31, 1.64, 73.00 dB | 72.62, 71.23 dB |
| draw 1 | 77.09, 1.50, 74.57 dB | 73.48, 72.20 dB |
| draw 2 | 76.44, 1.77, 72.81 dB | 73.19, 71.10 dB |
| draw 3 | 75.71, 1.89, 73.69 dB | 72.83, 71.67 dB |
| draw 4 | 80.57, 1.17, 77.24 dB | 74.67, 73.55 dB |
| draw 5 | 75.65, 1.72, 72.76 dB | 72.80, 71.07 dB |

One record's SNDR without noise thus spreads by about 1.5 dB (one standard deviation), and by about 0.8 dB with the noise estimate. Without mismatch the transistor record at ff_hot_lv read 79.86 dB without noise and the model beside it, on the same realization, 76.94 dB (doc/crossed_sine.md), near the top of the model's spread; the model clips v2 harder than the transistors (below). With the noise estimate the five transistor draws read 72.01 to 74.59 dB, within the model's spread. The model's draws do not hold the transistors' draws, so the crossed records with draws are compared with the spread, not draw by draw.

## What the model leaves out

- The second integrator's large-signal dynamics. Its output follows the amplifier's DC transfer, which saturates at 0.41 V at ff_hot_lv, but on transistors v2 peaked well above that in transients, so where v2 reaches the saturation the model clips harder than the transistors.
- The second integrator's load on v1 beyond its linear response, and the adders' current moving the summing node.
- The adder's distributed direct legs are two first-order paths, one for v2 and one for the direct step, matched at the next decision.
- Comparator hysteresis, metastability, the evaluation kick of a comparator whose input is only a few mV, and any DAC error beyond the four state currents (switch resistance, edge shape, direct-path mismatch).
- Flicker noise as such. The model spreads the .noise estimate white over the SNDR's bins, so the 1/f part within them is spread over the band, and the noise below 1.46 kHz, which the SNDR does not count, is left out.
- The PFA's even-order terms beyond its static term in v1 squared, which the draws carry, and the even-order terms of the second integrator's DC transfer, taken as the mean of both signs. Mismatch in the second integrator, the adders' legs, the bias and the logic is not drawn. Runs of the transistors with a draw in one group of blocks at a time found none that sets the SNDR beyond one record's spread (doc/failures.md).
- Clock jitter, supply and reference noise, and the common mode of every node.
