# Budra datasheet

Budra is a second-order continuous-time delta-sigma modulator hard macro on IHP SG13G2, the I-channel ADC of a sub-GHz IoT receiver. It converts a 250 kHz band at a 32 MHz clock (OSR 64) into a tri-level code on two pins. Its first integrator is a positive-feedback-amplifier (PFA) integrator whose Gm*R1 is set just below 1 by a 5-bit production trim, which gives it a high low-frequency gain without amplifier current. The macro runs from 1.08 to 1.32 V and from -20 to 85 C. The decimation filter is not part of the macro. Our benches judge the code through a sinc3 filter of ratio 64.

| figure | value |
|---|---|
| clock | 32 MHz |
| signal band | 250 kHz, OSR 64 |
| full scale | 1.0 Vpp differential at 0.6 V common mode, from 1 kOhm a side |
| output | tri-level code (code_p, code_n), registered on every rising clock edge |
| supply, temperature | 1.08 to 1.32 V, -20 to 85 C |
| supply power at tt, references counted at VDD | 0.289 mW |
| input-referred noise, 100 Hz to 250 kHz, tt | 36.5 uVrms (.noise estimate) |
| SNDR at -3 dBFS, 31 kHz, model | 74.65 dB at the worst corner (ss_cold), 75.23 dB at tt |
| dynamic range, model | 74.5 dB at the worst corner (ff_hot), 77.4 dB at tt |
| Gm*R1 after trim | 0.985 to 0.988 over the three corners |
| start-up, reset release to a settled sinc3 output | 5.94 us |
| area | about 0.104 mm2 (budra_int1 drawn, the rest estimated) |

The figures come from the clean-clone CI run of `.ci/run` on commit 99ddfa6, called CI 99ddfa6 below, which ended SIGNOFF PASS on both configurations. The section Specification gives every row with its source.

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
| atp, atn | analog output | about 0.48 V common mode | v1p and v1n through 1 um transmission gates in test mode, disconnected otherwise, for a load of 10 MOhm or more |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | |

A positive differential input (vinp above vinn) raises the share of +1 codes, and the mean code equals the input in units of full scale. The input pins draw a DC current of about 6 uA a side, because v1 sits at 0.48 V, below the input's 0.6 V common mode. The source must be 1 kOhm a side. Another source resistance changes the input resistance, and with it the gain to the code and the Gm*R1 that the trim sets.

The references feed the DAC elements, which switch between them at every clock, and every figure below was simulated with ideal reference sources. The code outputs also drive the DAC and direct-path switches inside the macro. The logic is timed with 45 fF on each code net, which these switches and the internal wire nearly fill, so the code pins should see one small gate input placed close to the macro.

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

| corner | reset release to a sinc3 output that stays within 1.5 % FS of +0.5 FS |
|---|---|
| tt | 5.94 us |
| ss_cold | 5.94 us |
| ff_hot | 5.94 us |

Figures from CI 99ddfa6 (startup bench, budra_int1 extracted). 5.94 us is the sinc3 window alone (190 cycles), so the first sinc3 output is already settled. The bias block alone starts within a 10 us supply ramp at every corner (bias_starts row). We did not run the whole circuit with ramps slower than 1 us.

## Production trim

The trim reads Gm*R1 of the first integrator from its settled DC gain in test mode, at one code after the other, and picks the highest code at or below 0.99. The code is in budra/trim.py and benches/front_end.py (gain_readings). The trim bench runs it on the macro's netlists, with the DAC's code inputs and the mode controls driven at the levels that the logic gives them in test mode, and atp and atn loaded with 10 MOhm to ground. The steps are:

1. Drive vinp and vinn through 1 kOhm a side at 0.6 V common mode and load atp and atn with 10 MOhm or more.
2. Set test = 1 with rst_n = 1 and let clk run. The DAC goes to code 0, R2 and the resonator legs open, the second integrator is held, and v1 appears on atp and atn.
3. Set the trim pins to the code, starting at 0.
4. Find the null: sweep the differential input from -30 mV to +30 mV in 1 mV steps (61 DC points), read atp - atn at each, and take the input where it crosses zero by linear interpolation. A sweep that never crosses zero counts as above 1.
5. Apply the null + 20 uV and the null - 20 uV and read atp - atn at each. The gain G is their difference over 40 uV.
6. Compute Gm*R1 = 1 - (Req/Rin)/G, with Rin = 20 kOhm (source and R1), RDAC = 32 kOhm and Req = Rin || RDAC = 12.3 kOhm, so Req/Rin = 32/52. A railed, negative or missing gain counts as above 1.
7. Walk up the codes. Stop at the first code that reads above 0.99 (or above 1) and pick the code before it.
8. Fail the part if no code qualifies (code 0 already reads above 0.99), if a code reads below 0.5, which means the set-up is wrong, or if the readings do not rise from one code to the next on the way.
9. Write the picked code to trim0 to trim4, set test = 0, and start conversion with a reset as at power-up.

The part is trimmed once, at room temperature, and keeps its code. Held at the code trimmed at tt, Gm*R1 stays between 0.965 and 0.987 from -20 to 85 C and 1.08 to 1.32 V (one_trim_over_temperature row). The bench reads the codes in groups of four, so it may read up to three codes past the stop, which does not change the pick.

### Test time

We estimate the tester time from the first integrator's time constant in test mode, tau = 2*Req*C/(1 - Gm*R1), with Req = 12.3 kOhm and C = 8 pF, which is C1 (6.4 pF) with the v1 damping network's 1.6 pF across it. Each reading is taken once v1 has settled to 0.1 %, about 7 tau. That is far finer than the trim needs, because a gain error e moves the Gm*R1 reading by only (1 - Gm*R1)*e. A code takes 63 readings in the trim as written (61 null points and two steps).

| Gm*R1 | tau | one reading, 0.1 % | one code, 63 readings |
|---|---|---|---|
| 0.9 | 1.97 us | 13.6 us | 0.86 ms |
| 0.99 | 19.7 us | 136 us | 8.6 ms |

The trim picks codes 6, 10 and 8 at tt, ss_cold and ff_hot in CI 99ddfa6, so a tester reads 8 to 12 codes. With every code at the 0.9 figure that is 7 ms, and with every code at the 0.99 figure 0.10 s. A walk like the one at tt, with codes 0 to 6 rising evenly from 0.906 to 0.985 and the stopping code given the time of a 0.99 code, takes about 24 ms.

This is an estimate, not a measurement. It assumes single-pole linear settling from one reading to the next, a source and meter that settle faster than v1, no time for averaging the meter's reading, and the null found by the 61-point sweep. A successive-approximation null of about 11 readings (60 mV down to 30 uV) would cut every per-code figure to about a fifth. Cz (240 fF a side) also loads v1 in test mode and makes every time about 2 % longer.

## Specification

The table below holds every row of the specification's limits, budra_int1's own row and the project's own rows, with each row's figure at every corner of the final CI run. "Model" rows (sndr, sndr_stretch, dr_stretch, pulse_response) come from the real-number model with the settings that the model bench measured at that corner. Every other row is simulated in ngspice, except the logic rows (Icarus, Verilator and the OpenROAD flow, which times its own slow and fast corners). Benches that list budra_int1 simulate its extracted layout with the fingers merged, and the other blocks are schematics with estimated wire loads. doc/results.md holds signoff's own table of the same run.

<!-- begin: generated by make results (tools/results.py) -->
<!-- end: generated by make results -->

These rows are not met or not closed:

- The stretch rows sndr_stretch (76 dB) and dr_stretch (78 dB) are missed at every corner. They are printed and gate nothing. The noise estimate of 36.5 uVrms alone limits SNR at -3 dBFS to about 76.7 dB, so the stretch SNDR needs the PFA's noise cut. The noise alone would give a dynamic range of 79.7 dB, and the model reads 2 to 5 dB less, from the quantization noise and the tri-level loop's behaviour at small inputs.
- At the crossed corner ss_cold_bcs (ss, -20 C, 1.08 V, bcs resistors and capacitors) the largest step between trim codes is 0.0448 against 0.03, between codes 30 and 31 where Gm*R1 is 1.42 to 1.47. Steps exceed 0.03 only above code 27, and the codes that the trim can pick there step at most 0.011 (`make crossed` on 0b263bf, outside CI). Every other row run at the crossed corners is met.
- The CI run takes longer than the 30 minutes it aims at (3712 s on 8 cores in CI 99ddfa6, 2974 s in the CI run of d564648, which gave the same figures).

## Area

budra_int1 is drawn and takes 54,980 um2, signoff's area of the drawn core in CI 99ddfa6. The other blocks are not drawn, and their areas are estimates from their devices by tools/area_estimate.py, which follows the instances from budra down through cells/*.spice. The rules are:

- MOS: each finger's W/nf by L, grown by a 0.38 um contact strip along L (once more at the row end) and by the two 0.18 um gate end caps along W, then doubled for spacing, wells, dummies and wiring
- rppd: the strip's width plus 0.36 um of pSD enclosure, by its length plus a 0.6 um contact head at each end, doubled for spacing and wiring
- cap_cmim: the plate with a 1 um margin on every side
- standard cells: their LEF area over the logic flow's placement density of 0.5

| block | instances | estimate, um2 | counted in the total, um2 |
|---|---|---|---|
| budra_bias | 1 | 1,312 | 1,312 |
| budra_int1 | 1 | 10,823 | 54,980 (drawn) |
| budra_int2 | 1 | 31,239 | 31,239 |
| budra_dac | 1 | 2,827 | 2,827 |
| budra_adder | 1 | 13,026 | 13,026 |
| budra_cmp | 2 | 219 | 219 |
| budra_logic | 1 | 301 | 301 |
| total | | | 103,904 |

Figures from `python3 tools/area_estimate.py --drawn budra_int1=54980` on 99ddfa6's cells. Most of the second integrator's area is rppd, chiefly the two 2 MOhm gate-bias legs and the resonator's 1 MOhm legs, and the adder is rppd alone.

The total of about 0.104 mm2 is an estimate and counts neither the floorplan, the wiring between blocks, nor the power grid. The same rules give budra_int1 10,823 um2, a fifth of its drawn area, because the drawn core spends most of its area on routing channels and one Metal4 spine a net. If the other blocks were drawn in budra_int1's style, the same ratio would put them at about 0.23 mm2 and the macro at about 0.28 mm2. The logic flow's stand-alone layout of budra_logic is 99.8 by 98.3 um, a die set by the platform's power ring and TopMetal straps rather than by its 22 cells (272 um2).

## Curves

![SNDR against input level](sndr_amplitude.png)

SNDR against input level from the model, at tt and at the worst corner, from the settings that the model bench measured in CI 99ddfa6 (models/settings, `make plots`). The settings files hold six digits, so the curves differ from the CI figures by a few tenths of a dB.

![output spectrum](model_spectrum.png)

Output spectrum of the model at tt at -3 dBFS, 2^15 codes with a Hann window, with the quantization noise shaped out of the band.

![Gm*R1 against trim code](gmr1_codes.png)

Gm*R1 against the trim code at tt, ss_cold and ff_hot, from the trim bench's node-conductance sweep in CI 99ddfa6.

![budra_int1 layout](budra_int1_layout.png)

The drawn first integrator, budra_int1, with the PFA pairs, the interleaved trim tails, R1 and the four C1 units.

## What is not covered

- Chopping of the PFA and the Q channel are later work.
- The model leaves several effects out, and the [model notes](model.md) list them.
- The noise figure is an estimate from .noise at tt, because ngspice has no periodic noise analysis and its devices are silent in transient.
- Clock jitter, duty cycles other than 50 %, reference and supply impedance and supply noise were not simulated.
- The tri-level loop has a dead zone. A DC input below about 170 uV differential leaves the code at 0 (Loop and signal scaling, section Small inputs), and the dynamic range of the stretch row would need dither or more quantizer levels.
