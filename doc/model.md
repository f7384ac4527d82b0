# Real-number model

The model is a SystemVerilog description of the modulator in real numbers, built by Verilator (`make model`). The quantizer logic in it is rtl/budra_logic.sv itself. Every analog block is one module in models/ whose body is its node equation, advanced in fixed substeps of 1/100 of the clock period (312.5 ps). Each module reads the other modules' outputs from the last substep edge, so the whole is an explicit Euler solution of the loop's nodes. The model takes its settings from the block benches at the corner where it runs and gives the SNDR and dynamic-range rows on records far longer than the transistor benches can afford.

A small C++ main (models/budra_model_main.cpp) flips the testbench's strobe once a substep and evaluates the model, and the testbench turns each flip into one tick pulse, so Verilator builds the model without its timing scheduler and evaluates it once a substep. A run of 2^15 + 512 cycles took 1.1 to 2.0 s with the timing scheduler and takes 0.27 to 0.50 s now (the binary alone with the tt settings, five runs each, interleaved on the shared build machine, commit bba4f13). The code files of `make run`, of a DC input and of a -60 dBFS tone were the same sample for sample. `make run` as a whole went from 3.5 s to 1.8 to 2.3 s, most of which is now Python loading scipy through budra/loop.py.

## Modules

| module | file | equation |
|---|---|---|
| PFA integrator | budra_pfa_integrator.sv | (2 C1 + Cz + Cp) dv1/dt = vin/Rin + Idac - G(v1) v1 - (v1 - sum)/R2 + out/Rg - v1/Rg,load - 2 (v1 - vd)/Rd + Cz dsum/dt, with Cd dvd/dt = (v1 - vd)/Rd |
| second integrator | budra_integrator2.sv | dout/dt = p (-A sum - out), p = 2 pi GBW / A, and (Cz + C2 + Cs) dsum/dt = (v1 - sum)/R2 + Cz dv1/dt + C2 dout/dt |
| adder | budra_adder.sv | node = w2 v2 through the measured node time constant, plus -2 (VREFP - VREFN) wd times the direct switches' level through a time constant of its own, minus (upper) or plus (lower) the threshold |
| comparator | budra_comparator.sv | above = node > offset, with the node of the edge at which the clock fell, held for a period. The offset is the trip point that benches/offset.sp finds |
| DAC | budra_dac.sv | Idac is the measured Norton current of each code, switched at the clock-to-DAC delay after the rising edge, with the share of a substep on each side of the switch. The direct path's level switches with it |
| noise | budra_noise.sv | white, Gaussian, held for a clock period, with the .noise estimate spread evenly over the SNDR's noise bins |
| analog part | budra_analog.sv | the modules above, wired as in cells/budra.spice |
| modulator | budra_model.sv | budra_analog and budra_logic, whose decisions can be forced (open-loop pulse mode) |
| testbench | budra_model_tb.sv, budra_model_main.cpp | clock, reset, input and records |

All voltages are differential and every element is that of one side, so a capacitor across v1p and v1n counts twice. The first integrator is H(s) = 1/(2 R1 C1 s + 1 - Gm R1) in this form, with R1 = Req = Rin || RDAC and the node conductance G = (1 - Gm R1)/Req. The PFA's compression enters through G, which is read at five swings of v1 and taken as piecewise linear in v1 squared, so the node current is its integral. The damping network (20 kOhm and 1.6 pF across v1) has a state of its own. Reset and test short C1, and C2 by the differential shorts, as the logic's outputs say. Test opens R2 and the resonator legs, and Cz stays connected as in the cell.

### Timing

A state that a module writes at a substep edge is the node's value at that edge, and an input that it reads there (the input voltage, the DAC current) is the average over the substep that ends there. The clock changes just after a substep edge. The comparators decide on the node of the edge at which the clock fell. The DAC and the direct path follow the code register within the same edge, so the substep that starts at the rising edge already holds the share 1 - delay/STEP of the new level, and the next ones 2 - delay/STEP and so on up to 1. The tests place the switch from the charge over the ten substeps after each code change, and find it at the set delay to within 1 fs for 0 to 1.1 ns.

Before commit ec58454 the comparators took the node one substep before the falling edge, and the DAC could not switch earlier than two substeps (625 ps) after the rising edge. Every delay below that gave the same codes, so the measured 0.2 to 0.47 ns never reached the loop.

With `+trace=FILE` the testbench writes one line a substep with the clock, the code, v1, v2, the adder nodes, the input, the DAC current and the direct path's level (budra/model.py, TRACE_COLUMNS).

## Open-loop pulse mode

For a comparison of the loop filter with the transistors, pulse_response in budra/model.py opens the loop at the quantizer. The comparators still take their nodes but no longer decide. After reset is released at a falling edge, decision k = 0, 1, 2 ... is code 0 (above_hi = 0, above_lo = 1), except decision 8, which is the pulse's level (+1 with both high, -1 with both low). budra_logic registers it at the next rising edge, and the DAC and the direct path switch as in conversion. The input and the noise are zero. The result holds the upper and lower adder nodes, thresholds included, that the comparators took at decision 8 (the last before the pulse reaches the DAC) and at the decisions after it.

| testbench plusarg | meaning |
|---|---|
| +pulse=LEVEL | open loop, with LEVEL (-1, 0 or +1) at decision pulse_at; 0 leaves the loop open at code 0 throughout |
| +pulse_at=K | decision of the pulse |
| +nodes=FILE | one line a decision: its number, the upper node and the lower node in V |

The tests hold the mode to two known answers. With v2's weight at zero and the DAC switching three whole substeps after the clock, as the adder bench's code edge does, the first node after the pulse is the threshold less exactly the direct step's settled share. With the second integrator's bandwidth divided by 3 the response moves about 170 times more than with twice the substeps (`make model MODEL_DIR=build/model/substeps_200 MODEL_SUBSTEPS=200`), so the substep resolves it.

With the tt settings, a +1 pulse takes v1 down by 51 mV within its period. The damping capacitor then takes back about 8 mV within a cycle, and v1 relaxes slowly from -43 mV. v2 ramps by about 80 mV a cycle, and the upper node reaches -0.89 V at the twelfth decision after the pulse. The second integrator's inverters compress well before v2 gets there, which the model leaves out, so a comparison should weigh the first few decisions most.

## Settings

benches/model.py measures every setting at the corner through the header and netlist that signoff gives it, and writes them to model.settings in its run folder. The model stops on any setting that is missing. models/settings holds the three corners' files, for `make run` and the datasheet curves. The files there now come from `signoff sim signoff/budra.toml model --corner CORNER` on commit 9b1b965, the same bench that a sign-off run uses (`make settings` copies them from a sign-off run).

| setting | from |
|---|---|
| gmr1, gmr1_50mv to gmr1_300mv | production trim at the corner, then the node conductance at the trimmed code with v1 forced at 0, 50, 100, 200 and 300 mV differential (front_end.admittance_sweep) |
| rin | R1 as the netlist from signoff holds it, the chain of rppd pieces from vinp to v1p in budra_int1, and the 1 kOhm source |
| c1, r2, rg, rg_load, r_damp, c_damp, cz, c2 | an operating point and an .ac point of each drawn element's geometry at the corner (the MIM units, the R2 line, the T network's three arms, the damping resistor) |
| c_v1_parasitic | the capacitance on each v1 node beyond C1, Cz and the damping network, fitted to the .ac susceptance of the v1 nodes (below) |
| int2_gain_db, int2_gbw | benches/int2.sp, the amplifier with the adders as load |
| adder_tau, adder_direct_settled, adder_v2_weight, adder_direct_weight, adder_threshold, adder_clock_to_code | benches/adder.py, the adder nodes with the comparators, the DAC's direct switches and their drivers |
| dac_minus, dac_zero, dac_plus | budra_dac at each code with v1p and v1n held at 0.48 V, one mismatch draw (seed 103) |
| offset_hi, offset_lo | benches/offset.sp, one mismatch draw each (seeds 101 and 102) |
| clock_to_dac | benches/logic_tran.sp, the mapped logic driving the DAC's switches |
| noise_vrms, noise_band | .noise at the trimmed code over the SNDR's noise bins, and the width of that band (below) |
| req | the trim's Req, in which the Gm*R1 readings are expressed |
| rail | the corner's supply, the most that v1 and v2 can swing differentially |
| c_sum | 50 fF of inverter gates on each summing node, the loop study's estimate |

A mismatch draw is taken by the corner's header with the kit's mismatch sections in place of its corner sections and a fixed seed (ngspice.mismatch_header). The sine bench measures the same settings at tt without mismatch, because its transistor run has none.

### R1

The schematic draws R1 as one 73.7 um strip, and the layout as two 36.85 um halves in series (a common centroid), each with its own heads. The extracted R1 is 70 Ohm larger at tt (19,075 against 19,005 Ohm), and Rin 0.35 % larger. The model bench used to simulate the schematic's strip while every bench that lists budra_int1 simulates the layout, which made the model's gain 0.3 % too high (see the sine comparison). r1_pieces now reads the chain from the netlist that signoff gives, so the model follows whichever of the two is simulated.

### v1 capacitance

The model's admittance of v1 is v1_admittance in budra/model.py, written from the node equations above: C1, Cz to the summing node with the second integrator's gain and bandwidth, the damping network, R2, the resonator leg, G and c_v1_parasitic. The tests check it against the Verilator model itself (the open loop at code 0 with a sine at the input) to 1 % at 0.25, 1 and 4 MHz. front_end.node_admittance reads the v1 nodes by .ac in conversion at the trimmed code, and c_v1_parasitic is the least-squares fit of the relative susceptance error from 0.25 to 5 MHz. The .ac reading is across v1p and v1n, which the model's units double.

| corner | c_v1_parasitic | largest susceptance error left, 0.25 to 5 MHz |
|---|---|---|
| tt | 0.880 pF | 0.37 %, at 0.25 MHz |
| ss_cold | 0.847 pF | 0.13 %, at 0.25 MHz |
| ff_hot | 0.939 pF | 1.01 %, at 0.25 MHz |

These are the model bench's figures on commit 9b1b965 (`signoff sim`, budra_int1 extracted, the other blocks schematic). Above 0.5 MHz the error is below 0.2 % at every corner. The largest error sits at the low end, where the second integrator and the resonator leg carry most of the susceptance, so it says more about the single-pole amplifier than about the capacitance. The 30 fF wire estimate that c_v1_parasitic replaces left the model's susceptance 5.1 to 5.9 % low over the band (15.88 against 16.74 pF at 1 MHz at tt, node_admittance bench on commit ec58454). Most of the difference is the PFA's devices.

### Input noise

front_end.noise runs .noise on the front end in conversion at the trimmed code, with the second integrator active as in node_admittance (10 GOhm across each C2 for its DC point), and takes the output at v2, referred to the input. So the second integrator's amplifier and R2 count through the loop filter, where the earlier bench shorted C2 and read v1. The noise bench prints the row's band, 100 Hz to 250 kHz, and the SNDR's noise bins, bin 2 to the band edge of a 2^15 record with half a bin on either side (1.46 to 250.49 kHz, sndr_band in budra/model.py). The model's setting is the latter, spread white over that band.

| figure | tt |
|---|---|
| noise.irn_uvrms, 100 Hz to 250 kHz (the row) | 40.21 uVrms |
| noise over the SNDR's bins | 38.53 uVrms |
| the same, C2 shorted and v1 read (before) | 36.5 uVrms over 100 Hz to 250 kHz |

The figures are from `signoff sim signoff/budra.toml noise --corner tt` on commit 66d494d (budra_int1 extracted). We ran a copy of that run's deck by hand with the sweep taken to 10 MHz and the spectrum written. The input-referred density falls as 1/f from 751 nV/rtHz at 100 Hz and 244 nV/rtHz at 1 kHz to a floor of about 70 nV/rtHz from 30 to 150 kHz. It rises again to 82 nV/rtHz at 250 kHz, where the gain from the input to v2 falls (from 362 at low frequency, with a peak of about 700 near 100 kHz, to 91) and the second integrator's noise shows. The model bench reads the SNDR band at 38.53, 37.95 and 41.33 uVrms at tt, ss_cold and ff_hot. The test of the model's noise puts 2 mVrms in and reads it back over the SNDR's bins 0.07 dB low, with a spread of 0.05 dB on the mean of sixteen seeds.

## Figures

- model.sndr_db: a -3 dBFS tone on the odd bin nearest 31 kHz, 2^15 codes after 512 cycles of settling (256 bins in band), Hann window, signal over the rest of the band (budra/spectrum.sndr).
- model.dr_db: full scale over the input level at which SNDR falls to 0 dB, interpolated in a sweep from -100 to 0 dBFS in 5 dB steps (budra/spectrum.dynamic_range).
- sine.model_agree_pct_fs: rms difference of the sinc3 outputs of the model and of the transistor run on the same -3 dBFS, 125 kHz input from reset release, in % of full scale.

The model bench prints the fitted c_v1_parasitic and its largest susceptance error beside the settings it printed before. The rows take noise seed 1. The table adds seeds 2 to 5 (2 and 3 for ss_cold and the dynamic range), run by budra/model.py on the settings of that bench run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trimmed code | 6 | 10 | 8 |
| model.sndr_db, seed 1 | 74.21 dB | 74.60 dB | 74.53 dB |
| SNDR, seeds 1 to 5 | 74.21, 73.85, 74.27, 74.28, 74.58 dB, mean 74.24 | 74.60, 74.49, 73.56 dB (1 to 3), mean 74.22 | 74.53, 74.57, 74.51, 74.13, 74.61 dB, mean 74.47 |
| model.dr_db, seed 1 | 75.19 dB | 73.75 dB | 75.02 dB |
| dynamic range, seeds 1 to 3 | 75.19, 78.19, 77.21 dB | 73.75, 76.28, 75.15 dB | 75.02, 77.05, 75.62 dB |
| peak v1, peak v2 | 32.0, 355.5 mV | 24.6, 315.9 mV | 54.1, 498.7 mV |

The settings are those of `signoff sim signoff/budra.toml model --corner CORNER` on commit 9b1b965 (budra_int1 extracted, the other blocks schematic), now in models/settings. The dynamic range moves by 3 dB from seed to seed. At the low levels the in-band noise depends on the level, so a crossing of 0 dB interpolated from one seed is a rough figure.

The model's corrections moved the SNDR at tt (mean of seeds 1 to 5) as follows, each step on the previous settings:

| step | SNDR at tt |
|---|---|
| settings of the CI run of 99ddfa6, model of 670e3ac | 75.45 dB |
| comparator offset as the trip point (96c91af) | 74.70 dB |
| DAC and comparator timing (ec58454) | 74.61 dB |
| new bench run: v1 capacitance, noise over the SNDR's bins, R1 as drawn (settings of 9b1b965) | 74.24 dB |

With the same steps the ss_cold mean of seeds 1 to 3 went from 75.00 through 74.16 and 74.47 dB to 74.22 dB, and the ff_hot mean of seeds 1 to 5 from 74.60 through 74.31 and 74.39 dB to 74.47 dB. The offset's sign costs most, because the true trip points of this draw (+1.7 and -3.5 mV at tt) widen the band of code 0 where their mirror narrowed it.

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

## What the model leaves out

- The second integrator's output swing. v1 and v2 are held within the supply, but the inverters compress well before that, so overload, the top of the amplitude sweep and the later decisions of the open-loop pulse mode are optimistic.
- The resonator's and the adders' load on the amplifier's output, beyond what the int2 bench's gain includes, and any pole of the amplifier beyond the first.
- The adder's distributed direct legs are two first-order paths, one for v2 and one for the direct step, matched at the next decision.
- Comparator hysteresis, metastability and kickback, and any DAC error beyond the level currents (switch resistance, edge shape, direct-path mismatch).
- Flicker noise as such. The model spreads the .noise estimate white over the SNDR's bins, so the 1/f part within them is spread over the band, and the noise below 1.46 kHz, which the SNDR does not count, is left out.
- Even-order terms of the PFA, because its conductance is read as the mean of both signs of v1.
- Clock jitter, supply and reference noise, and the common mode of every node.
