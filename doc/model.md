# Real-number model

The model is a SystemVerilog description of the modulator in real numbers, built by Verilator (`make model`). The quantizer logic in it is rtl/budra_logic.sv itself. Every analog block is one module in models/ whose body is its node equation, advanced in fixed substeps of 1/100 of the clock period (312.5 ps). Each module reads the other modules' outputs from the last substep edge, so the whole is an explicit Euler solution of the loop's nodes. A small C++ main (models/budra_model_main.cpp) flips the testbench's strobe once a substep and evaluates the model, and the testbench turns each flip into one tick, so Verilator builds the model without its timing scheduler. This cut a run of 2^15 + 512 cycles from 1.1 to 2.0 s to 0.27 to 0.50 s on the shared build machine (the binary alone, tt settings, same codes sample for sample). The model takes its settings from the block benches at the corner where it runs and gives the SNDR and dynamic-range rows on records far longer than the transistor benches can afford.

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
| modulator | budra_model.sv | budra_analog and budra_logic |

A state that a module writes at a substep edge is the node's value at that edge, and an input that it reads there (the input voltage, the DAC current) is the average over the substep that ends there. The clock changes just after a substep edge. The comparators decide on the node of the edge at which the clock fell, and the DAC and the direct path follow the code register within the same edge, so the substep that starts at the rising edge already holds the share 1 - delay/STEP of the new level. We test this on the DAC current itself: the charge over the ten substeps after each code change places the switch at the set delay to within 1 fs for 0 to 1.1 ns.

With `+trace=FILE` the testbench writes one line a substep with the clock, the code, v1, v2, the adder nodes, the input, the DAC current and the direct path's level (budra/model.py, TRACE_COLUMNS).

All voltages are differential and every element is that of one side, so a capacitor across v1p and v1n counts twice. The first integrator is H(s) = 1/(2 R1 C1 s + 1 - Gm R1) in this form, with R1 = Req = Rin || RDAC and the node conductance G = (1 - Gm R1)/Req. The PFA's compression enters through G, which is read at five swings of v1 and taken as piecewise linear in v1 squared, so the node current is its integral. The damping network (20 kOhm and 1.6 pF across v1) has a state of its own. Reset and test short C1, and C2 by the differential shorts, as the logic's outputs say. Test opens R2 and the resonator legs, and Cz stays connected as in the cell.

## Open-loop pulse mode

For a comparison of the loop filter with the transistors, budra/model.py's pulse_response opens the loop at the quantizer. The comparators still take their nodes but no longer decide: after reset is released at a falling edge, decision k = 0, 1, 2 ... is code 0 (above_hi = 0, above_lo = 1), except decision 8, which is the pulse's level (+1 with both high, -1 with both low). budra_logic registers it at the next rising edge, and the DAC and the direct path switch as in conversion. The input and the noise are zero. The result holds the upper and lower adder nodes, thresholds included, that the comparators took at decision 8 (the last before the pulse reaches the DAC) and at the decisions after it.

| testbench plusarg | meaning |
|---|---|
| +pulse=LEVEL | open loop, with LEVEL (-1, 0 or +1) at decision +pulse_at; 0 leaves the loop open at code 0 throughout |
| +pulse_at=K | decision of the pulse |
| +nodes=FILE | one line a decision: its number, the upper node and the lower node in V |

The tests hold the mode to two known answers. With v2's weight at zero and the DAC switching three whole substeps after the clock, as the adder bench's code edge does, the first node after the pulse is the threshold less exactly the direct step's settled share. With the second integrator's bandwidth divided by 3 the response moves about 170 times more than with twice the substeps (`make model MODEL_DIR=build/model/substeps_200 MODEL_SUBSTEPS=200`), so the substep resolves it.

## Settings

benches/model.py measures every setting at the corner through the header and netlist that signoff gives it, and writes them to model.settings in its run folder. The model stops on any setting that is missing. models/settings holds the three corners' files from a sign-off run (`make settings`), for `make run` and the datasheet curves.

| setting | from |
|---|---|
| gmr1, gmr1_50mv to gmr1_300mv | production trim at the corner, then the node conductance at the trimmed code with v1 forced at 0, 50, 100, 200 and 300 mV differential (front_end.admittance_sweep) |
| rin, c1, r2, rg, rg_load, r_damp, c_damp, cz, c2 | an operating point and an .ac point of each drawn element's geometry at the corner (the R2 line, the T network's three arms, the MIM units). R1 is taken as the netlist that signoff gives holds it, the chain of rppd pieces from vinp to v1p in budra_int1, and the 1 kOhm source is added |
| int2_gain_db, int2_gbw | benches/int2.sp, the amplifier with the adders as load |
| adder_tau, adder_direct_settled, adder_v2_weight, adder_direct_weight, adder_threshold, adder_clock_to_code | benches/adder.py, the adder nodes with the comparators, the DAC's direct switches and their drivers |
| dac_minus, dac_zero, dac_plus | budra_dac at each code with v1p and v1n held at 0.48 V, one mismatch draw (seed 103) |
| offset_hi, offset_lo | benches/offset.sp, one mismatch draw each (seeds 101 and 102) |
| clock_to_dac | benches/logic_tran.sp, the mapped logic driving the DAC's switches |
| noise_vrms, noise_band | .noise of the front end in conversion at the trimmed code, output at v2 and referred to the input (front_end.noise), over the SNDR's noise bins, bin 2 to the band edge of a 2^15 record with half a bin on either side (1.46 to 250.49 kHz, budra/model.py, sndr_band), and that band's width |
| req | the trim's Req, in which the Gm*R1 readings are expressed |
| rail | the corner's supply, the most that v1 and v2 can swing differentially |
| c_v1_parasitic | fitted so that the model's susceptance of v1 matches the .ac reading of the v1 nodes in conversion at the trimmed code (front_end.node_admittance) from 0.25 to 5 MHz, by least squares of the relative error |
| c_sum | 50 fF of inverter gates on each summing node, the loop study's estimate |

A mismatch draw is taken by the corner's header with the kit's mismatch sections in place of its corner sections and a fixed seed (ngspice.mismatch_header). The sine bench measures the same settings at tt without mismatch, because its transistor run has none.

## Figures

- model.sndr_db: a -3 dBFS tone on the odd bin nearest 31 kHz, 2^15 codes after 512 cycles of settling (256 bins in band), Hann window, signal over the rest of the band (budra/spectrum.sndr).
- model.dr_db: full scale over the input level at which SNDR falls to 0 dB, interpolated in a sweep from -100 to 0 dBFS in 5 dB steps (budra/spectrum.dynamic_range).
- sine.model_agree_pct_fs: rms difference of the sinc3 outputs of the model and of the transistor run on the same -3 dBFS, 125 kHz input from reset release, in % of full scale.

## What the model leaves out

- The second integrator's output swing. v1 and v2 are held within the supply, but the inverters compress well before that, so overload and the top of the amplitude sweep are optimistic.
- The resonator's and the adders' load on the amplifier's output, beyond what the int2 bench's gain includes.
- The adder's distributed direct legs are two first-order paths, one for v2 and one for the direct step, matched at the next decision.
- Comparator hysteresis, metastability and kickback, and any DAC error beyond the level currents (switch resistance, edge shape, direct-path mismatch).
- Flicker noise as such. The model spreads the .noise estimate over the SNDR's bins white, so the 1/f part within them is spread over the band, and the noise below 1.46 kHz, which the SNDR does not count, is left out.
- Even-order terms of the PFA, because its conductance is read as the mean of both signs of v1.
- Clock jitter, supply and reference noise, and the common mode of every node.
