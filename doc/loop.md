# Loop and signal scaling

Budra is a second-order continuous-time loop with a tri-level quantizer, clocked at 32 MHz. We set its coefficients from a discrete-time target NTF and fit the continuous-time loop to it with the loop's whole excess delay. The fit, the time-step model of the loop and the study over RC and Gm*R1 are in budra/loop.py and tools/loop_study.py. `make loop` runs the study and rewrites the generated section at the end of this note.

With the drawn values below, the worst of the six study conditions (RC 0.8, 1.0 and 1.2 of nominal, each with a trimmed Gm*R1 of 0.95 and 0.995) gives 77.8 dB SQNR at -3 dBFS and 31 kHz, at RC 1.2 and Gm*R1 0.95. That meets the 76 dB that the loop needs and misses the 78 dB aim of the loop budget (Budra architecture, section Budgets) by 0.2 dB. The maximum stable amplitude is -2 dBFS at RC 0.8 and -1 to -1.5 dBFS in the other conditions. These figures come from `make loop` on commit 9034b31 (about 5 minutes on one core).

## Target

The target is synthesizeNTF(2, 64, opt=1, H_inf=2.5) from pydsm, a second-order NTF with its zeros moved to 144 kHz. simulateDSM with nlev = 3 (levels -2, 0 and +2, so full scale is 2) is the ideal reference. One pydsm unit is 30 mV differential at the comparators, so the thresholds at +-30 mV are pydsm's +-1 and one step of the code is 60 mV there. The first cut had 50 mV, and the unit came down with v2's swing (Signal levels). Full scale at the input (0.5 V differential amplitude) and one DAC level (0.8 V into 32 kOhm) give the same current, so a pydsm input of 2 is 0 dBFS.

We tried out-of-band gains from 2.25 to 3. Above 2.5 the loop at RC 0.8 is more aggressive than the target and loses its maximum stable amplitude and more of v2's swing. Below 2.5 the loop at RC 1.2 loses in-band suppression. 2.5 gave the best worst case with the smallest v2 at RC 0.8.

## Loop values

| part | value | block |
|---|---|---|
| Rin | 20 kOhm a side (1 kOhm source and 19 kOhm rppd) | budra_int1 |
| RDAC | 32 kOhm a node at every code | budra_dac |
| C1 | 8 pF | budra_int1 |
| R2 | 250 kOhm | budra_int2 |
| C2 | 98 fF | budra_int2 |
| Cz, across R2 | 232 fF | budra_int2 |
| Rg, resonator | T network a side, 4.44 MOhm transresistance (below) | budra_int2 |
| adder v2 leg | 25.2 kOhm, weight 0.8008 | budra_adder |
| adder direct legs | two a side, 291 kOhm each with 4.8 kOhm of divider, weight 0.0683 each, 0.48 V between its levels | budra_adder, budra_dac |
| adder threshold leg | 323 kOhm to a tap at 0.84 or 0.36 V, weight 0.0625 | budra_adder |
| direct-path switches | 4u/0.13u PMOS, 2u/0.13u NMOS, each into an 8k/12k divider to the references' midpoint | budra_dac |

The adder nodes stay at about 20 kOhm, so the second integrator sees the same load as in the first cut (two 25.2 kOhm legs an output, against 23.3 kOhm). The second integrator's cell (cells/budra_int2.spice) holds these R2, C2, Cz and Rg values.

## Fit

The loop's sampled response to one DAC level, at the adder at each decision, is fitted to the impulse response of L1 = 1 - 1/NTF, scaled to volts. The free values are C2, Cz, the direct weight and Rg, with R2 fixed. The fit is made under these conditions:

- every RC product at 1.03 of nominal, because the slow side of the RC window loses more SQNR than the fast side gains
- the first integrator at Gm*R1 = 1 in test mode, so the leak that R2 and Rg put on v1 in conversion is in the fit (no trim code removes it)
- the second integrator's amplifier at 150 MHz gain-bandwidth with 50 fF on its summing node
- the DAC and the direct path switching half a period plus 1 ns after the decision
- the adder nodes with their distributed legs, from the rppd model card

The feedback factor of the second integrator is C2/(C2 + Cz + 50 fF) = 0.26, so its closed-loop bandwidth is about 39 MHz and its delay is a large part of the excess delay of the Cz path.

tests/test_loop.py holds the drawn values to the target within 5 % of the largest of the first 12 target samples at RC 1.03 and within 15 % at nominal RC, and checks that a factor of 2 on C2, Cz or R2, or a sign on Cz or the direct path, breaks the 15 % limit.

## Timing

The comparators decide at the falling clock edge. The logic registers the decision at the rising edge, and the DAC and the direct path switch after the clock-to-DAC delay. The loop was fitted with 1 ns for that delay, and the six conditions keep it.

We time the delay where the loop sees it, at the DAC current. The logic_tran bench drives budra_dac from the mapped logic with v1p and v1n held at 0.48 V, and takes each code step at the centroid of its differential current step (the rising clock edge plus the integral of the share of the step still to come). The elements are 64 kOhm rppd strips, each a distributed line, so budra_dac netlists every element as eight pieces. Timed at the switch gate, as before, the delay read 0.30, 0.47 and 0.21 ns at tt, ss_cold and ff_hot. At the current, with the elements 1 um wide, it read 0.76, 1.03 and 0.61 ns, over the 1 ns limit at ss_cold. The elements are now 0.7 um wide, which gave 0.60, 0.85 and 0.46 ns (`signoff sim signoff/budra.toml logic_tran` on commit 6601558), and 0.55 to 0.81 ns at the crossed corners. Since commit f42cbef the element drives switch the direct path too, and the delay reads 0.61, 0.87 and 0.47 ns. The model takes the corner's figure.

The generated delay table shows that the fitted loop loses little between 0.6 and 1 ns and about 1 dB at 0.4 ns.

## Adder

Each adder node sums v2, two direct legs and a threshold leg at 20 kOhm. The direct and threshold legs are each drawn as one rppd strip but netlisted as eight series pieces, because the kit's rppd puts all of a strip's capacitance at its two ends. A direct leg is 291 kOhm, a distributed line of about 15 ns (RC), so its step has reached the node well before the next decision. It hangs on an 8k/12k divider from its switch to the references' midpoint, which gives it 0.48 V between its levels from 4.8 kOhm. Two drives are high at every code, so the midpoint carries no current from the dividers. The threshold legs end on taps at 0.84 and 0.36 V of a divider between the references. A threshold leg of twice the resistance to the references themselves would have been a slow line on each node, which left 95.3 % of the direct step at ss_cold.

The adder bench (benches/adder.py) drives the direct-path switches of budra_dac from inverters with their code edge 1 ns after the clock, loads each node with a budra_cmp running on the 32 MHz clock and the top level's wire estimates, and steps v2 through 200 Ohm. It reads the node resistance from a 1 uA probe, the time constant from the v2 step, and the fraction of a direct-path step that has arrived at the next falling edge. It gives the direct weight per volt of VREFP - VREFN, so 0.6 of the leg's own weight. Figures from the model bench's adder readings in `signoff sim signoff/budra.toml model adder` on the values of commit 9034b31:

| corner | node resistance | time constant | capacitance | direct step at the next decision | direct weight | v2 weight | threshold |
|---|---|---|---|---|---|---|---|
| tt | 20.54 kOhm | 1.47 ns | 71 fF | 98.83 % | 0.0399 | 0.800 | 30.3 mV |
| ss_cold | 22.40 kOhm | 1.60 ns | 72 fF | 98.19 % | 0.0396 | 0.800 | 30.3 mV |
| ff_hot | 18.71 kOhm | 1.34 ns | 72 fF | 99.30 % | 0.0400 | 0.799 | 30.3 mV |

At the crossed corners, with the first cut's adder (`signoff sim signoff/crossed/budra_crossed.toml adder --corner X` on commit 21c3171), the bench read 1.64 ns and 98.76 % at ff_hot_wcs and 1.31 ns and 99.58 % at ss_cold_bcs, so the adder follows the passives, not the transistors.

The study's adder uses 30 fF for the comparator and its wire on each node, which gives 1.57 ns and 1.90 ns at RC 1.0 and 1.21, so the study is slower than the bench at tt and ss_cold. The project's row adder_direct_settled holds the bench to at least 97.8 %, the first cut's study figure at RC 1.21, so an adder slower than the first cut's fails CI.

The precharge of the comparators at the rising edge lifts the nodes' common mode by about 190 mV and moves each node's difference by about 0.48 ns times itself (area over the difference). The evaluation at the falling edge, after the decision, moves it by about -0.45 ns times itself, toward zero, and by up to about 30 mV when the difference before it is only a few mV. Both decay with the node's time constant and are below 0.1 mV at the next decision. The nodes rest at 0.56 V.

## Resonator

The resonator feeds v2 back to v1 cross-coupled (v2n to v1p, v2p to v1n), which is negative feedback because v2p - v2n integrates v1p - v1n. It puts the loop's zeros at 144 kHz. A plain 4.44 MOhm rppd leg would be about 8.7 mm of 0.5 um strip with about 0.8 pF on it, a distributed delay of microseconds. Each side is therefore a T network:

| arm | value |
|---|---|
| from v2 (v2n for the v1p side) | 100 kOhm |
| between the two sides' middle nodes | 59.8 kOhm (29.9 kOhm a side) |
| to v1 | 1 MOhm, netlisted as eight pieces |

Its transresistance is 100k + 1M + 100k x 1M / 29.9k = 4.44 MOhm. v1 sees about 1.02 MOhm into the leg, which is in the fit and in every condition of the study. v2 sees about 130 kOhm. The leg carries the difference between v2's and v1's common modes into v1 (70 to 120 mV over 1.1 MOhm, with v2's common mode at 0.55 to 0.60 V), which the PFA's common-mode feedback takes up. Test mode opens the leg with R2, and Cz then ends on the held summing node.

## R2

R2 loads v1, so a larger R2 leaves the first integrator's pole lower and the SQNR higher, while its own noise, referred to the input through the gain of about 2 from the input to v1 at the band edge, grows with the square root of R2. The generated R2 table refits the loop at each R2 and combines its worst SQNR with the noise estimate (35.6 uV from the rest of the front end, R2's own scaled from 10 uV at 150 kOhm). 250 kOhm gives the best combined figure, 38 uV of noise and 76.4 dB SNR at -3 dBFS. 150 kOhm loses about 2 dB of worst SQNR for 0.9 uV less noise, and 300 kOhm gains nothing. At 250 kOhm a trimmed Gm*R1 of 0.95 to 0.995 is 0.895 to 0.937 in conversion.

## Second integrator's amplifier

The study runs the amplifier at 60 dB DC gain, the least allowed, as a single pole at the stated gain-bandwidth, with 50 fF on each summing node. The loop is fitted at 150 MHz. The worst of the six conditions holds 76 dB from about 100 MHz to 250 MHz (generated table). Below that range the Cz path is too late at RC 0.8, and above it the fit's compensation of the amplifier's delay is too much at RC 1.2. At the locked corners the amplifier is fast where the passives are fast, and then the loop holds 80 dB at RC 0.8 with 1 GHz and 76.6 dB at RC 1.2 with 75 MHz. The harmful pairings are a fast amplifier with slow passives and the reverse, which the crossed corners ff_hot_wcs and ss_cold_bcs produce. The amplifier must also drive v2 to the peaks below, about 180 mV a side at RC 0.8.

The drawn amplifier is no such single pole. Its summing nodes carry several hundred fF of the first stage's PMOS gates and of the coupling capacitors to its NMOS halves, its gain steps up by about three above the coupling corner near 30 to 90 kHz, and its output impedance rises to about 3 kOhm at 30 MHz. With C2 at 98 fF and its Miller capacitors at 75 fF it measures 121, 126 and 105 MHz open-loop at tt, ss_cold and ff_hot (int2 bench, `signoff sim` at each corner with C2 at 119 fF, on the values of commit 8689d33). With the first cut's C2 of 57 fF and 50 fF Miller capacitors the integrator's loop crossed unity at 12.6, 14.1 and 10.1 MHz (commit 5a2f428), where a single pole with 50 fF would cross at about 22 MHz. The model therefore fits its second integrator to the bench's measured responses at each corner (doc/model.md), and the corner figures of the loop come from the model, held to the transistors by the pulse-response row. A single pole fitted to the loop crossing alone read 68.6 dB at ff_hot in this study, where the fitted model reads 78 dB of SQNR and the transistors' pulse response agrees with the fitted model to 3.7 %. With the Miller capacitors at 100 fF and the first cut's C2 the fitted model read 70.0 dB of SQNR at ff_hot, which is why they were halved then. The larger C2 raised the integrator's feedback factor, and 50 fF then left 60.5 deg of phase margin at ss_cold and a peak in the output impedance near 40 MHz, so they are 75 fF now (doc/failures.md).

## Signal levels

At -3 dBFS v1 peaks at about 50 mV differential at nominal RC and 76 mV at RC 0.8, so the PFA sees at most about 40 mV a side. v2 peaks at about 205 mV at nominal RC, 355 mV at RC 0.8 and 180 mV at RC 1.2 (six-condition table). The adder nodes swing about 0.8 times v2 around 0.56 V.

v2's swing and the comparators' unit are 0.6 of the first cut's. The second integrator's amplifier, swept open-loop with the adders as load, keeps its gain within 1 dB up to about 0.1 V differential at ff_hot_lv (ff, 85 C, 1.08 V), falls to 50.3 dB at 0.3 V and saturates at 0.41 V (0.48 V at ff_hot). With the first cut's scaling v2 reached 0.62 V on transistors at ff_hot_lv and the SNDR fell to 66.6 dB (doc/failures.md). Scaling through the v2 legs instead would have loaded the amplifier and cost it 3 to 5 dB of DC gain, so the adder takes the direct path and the thresholds to 0.6 through dividers and keeps its v2 legs.

## Small inputs

The tri-level loop has a dead zone. The resonator limits the DC gain from the input to v2 to about Rg/Rin = 222, so a DC input below about 170 uV differential (3.4e-4 of full scale) leaves both adders inside their thresholds and the code at 0 for good. The pydsm target has the same dead zone, and its SQNR at -40 to -60 dBFS is only 6 to 7 dB better than the loop's at its worst condition (ideal row of the curve), so the low-level behaviour belongs mostly to a tri-level quantizer with this NTF rather than to the continuous-time loop. The front end's own noise, added as a seeded white input, does not dither it away. At a -3 dBFS, 125 kHz sine the code rests at 0 for up to 17 cycles where the sine crosses zero, against 14 for the first cut's loop in the same model (the transistor run of the first cut showed about 13). The new loop therefore does not shrink the dead zone. The dynamic range that the stretch row asks for will need dither or more quantizer levels, which this loop does not have.

## Changes from the first cut

- The loop is fitted to a target NTF with a resonator, and the first cut's C2 of 160 fF and Cz of 640 fF at 150 kOhm become 57 fF and 240 fF at 250 kOhm.
- Each direct switch now feeds a 278 kOhm leg (weight 0.072) into each adder instead of 500 kOhm (0.04), and the long legs are netlisted in eight pieces.
- v2 and the comparators' unit are at 0.6 of the first cut's: C2 98 fF, the resonator 4.44 MOhm, the direct legs at 0.48 V from dividers and the threshold legs on taps 0.48 V apart.
- The first cut's study scaled every resistor and every capacitor by its RC factor, so its RC 0.8 and 1.2 were RC products of 0.64 and 1.44. The study now scales each by the square root, as the kit's corners move rppd and cap_cmim together.

## What the study leaves out

The study is quantization only. It has no comparator offset, DAC mismatch, thermal noise (except in the one noisy row), amplifier slewing or clipping, or PFA nonlinearity. The whole circuit on transistors runs these values in the dc, sine, startup and overload benches.

## Study results

<!-- generated by tools/loop_study.py, begin -->
Run of `python3 tools/loop_study.py` (32768 samples, Hann window, 256 in-band bins, quantization only, 544 s).

### Target

synthesizeNTF(2, 64, opt=1, H_inf=2.5): zeros at z = 0.999598 +-j0.028337 (144.3 kHz), poles at 0.2337 +-j0.2787. simulateDSM with nlev = 3 gives 81.4 dB at -3 dBFS and 31 kHz.

### Coefficients

| value | fit | drawn |
|---|---|---|
| C2 | 98.0 fF | 98 fF |
| Cz | 232.0 fF | 232 fF |
| Rg, transresistance | 4.45 MOhm | 4.44 MOhm |
| direct weight, each of two legs | 0.0684 | 0.0683 |

The fit's largest error over 48 samples is 0.9 % of the target's largest sample. Adder volts at the first decisions after one level, target and drawn values (RC 1.03 and nominal):

| sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| target | -0.0919 | -0.1317 | -0.1714 | -0.2109 | -0.2502 | -0.2894 |
| RC 1.03 | -0.0912 | -0.1191 | -0.1617 | -0.2042 | -0.2461 | -0.2875 |
| RC 1.0 | -0.0923 | -0.1235 | -0.1688 | -0.2137 | -0.2581 | -0.3019 |

### Adder in the model

| RC | node time constant | direct step at the next decision |
|---|---|---|
| 0.81 | 1.27 ns | 99.6 % |
| 1.0 | 1.56 ns | 98.8 % |
| 1.21 | 1.89 ns | 97.1 % |

### Six conditions

Second integrator's amplifier at 60 dB and 150 MHz, clock to DAC 1 ns, -3 dBFS at 31 kHz. Peaks are differential.

| RC | Gm*R1 trimmed | Gm*R1 in conversion | SQNR | peak v1 | peak v2 | longest run of code 0 | MSA |
|---|---|---|---|---|---|---|---|
| 0.8 | 0.95 | 0.895 | 80.7 dB | 76 mV | 352 mV | 25 | -2.0 dBFS |
| 0.8 | 0.995 | 0.937 | 81.6 dB | 76 mV | 354 mV | 23 | -2.0 dBFS |
| 1.0 | 0.95 | 0.895 | 79.9 dB | 49 mV | 204 mV | 27 | -1.0 dBFS |
| 1.0 | 0.995 | 0.938 | 81.3 dB | 50 mV | 209 mV | 25 | -1.5 dBFS |
| 1.2 | 0.95 | 0.895 | 77.8 dB | 40 mV | 176 mV | 31 | -1.0 dBFS |
| 1.2 | 0.995 | 0.938 | 78.4 dB | 39 mV | 186 mV | 30 | -1.0 dBFS |

Worst: 77.8 dB at RC 1.2, Gm*R1 0.95 (aim 78 dB, required 76 dB). Each SQNR above is the mean noise power of records at 27, 29, 31, 33, 35 kHz. The grid below has one record at 31 kHz a point. MSA is its highest amplitude, walking up, before the SQNR first falls more than 6 dB below the best reached on the way, which is where the quantizer overloads and the states grow.

| RC | Gm*R1 | -6 | -4 | -3 | -2.5 | -2 | -1.5 | -1 | -0.5 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.8 | 0.95 | 81.5 | 80.1 | 80.8 | 79.5 | 76.6 | 72.1 | 68.1 | 65.0 | 53.8 |
| 0.8 | 0.995 | 81.9 | 81.9 | 82.2 | 80.5 | 77.9 | 73.9 | 69.8 | 65.0 | 55.7 |
| 1.0 | 0.95 | 77.5 | 78.2 | 80.4 | 80.3 | 79.4 | 78.1 | 77.0 | 72.1 | 48.7 |
| 1.0 | 0.995 | 77.4 | 79.3 | 80.7 | 81.5 | 80.8 | 79.0 | 75.0 | 73.3 | 49.4 |
| 1.2 | 0.95 | 73.0 | 76.1 | 77.8 | 78.0 | 78.9 | 79.7 | 77.2 | 70.3 | 45.2 |
| 1.2 | 0.995 | 73.4 | 76.0 | 78.2 | 78.9 | 78.5 | 79.6 | 77.1 | 71.6 | 44.8 |

### SQNR curve at RC 1.2, Gm*R1 0.95

| input | -80 | -70 | -60 | -50 | -40 | -30 | -20 | -10 | 0 |
|---|---|---|---|---|---|---|---|---|---|
| SQNR, dB | code 0 only | -0.1 | 14.3 | 26.5 | 27.0 | 47.3 | 60.0 | 68.1 | 45.2 |
| longest run of 0 | 32768 | 272 | 117 | 159 | 116 | 77 | 58 | 36 | 24 |
| with front-end noise, dB | code 0 only | -0.6 | 13.6 | 22.5 | 27.4 | 44.8 | 56.1 | 66.3 | 45.0 |
| ideal target, dB | code 0 only | code 0 only | 20.6 | 31.3 | 34.8 | 51.4 | 65.0 | 72.1 | 51.6 |

The noisy row adds the front end's noise as a seeded white input, 76 nV/sqrt(Hz). The ideal row is simulateDSM on the target. At -3 dBFS and 125 kHz, RC 1.0 and Gm*R1 0.99, the longest run of code 0 is 17 cycles, against 14 for the first cut's loop in the same model.

DC inputs at the same condition, highest in-band tone and the mean code:

| DC input, FS | highest tone in band | mean code |
|---|---|---|
| 0 | -inf dBFS | 0.00000 |
| 0.0001 | -inf dBFS | 0.00000 |
| 0.001 | -80.7 dBFS | 0.00101 |
| 0.003 | -73.8 dBFS | 0.00302 |
| 0.01 | -92.8 dBFS | 0.01004 |

### R2

Each R2 has its own fit. Noise is input-referred, 100 Hz to 250 kHz, 35.6 uV from the rest of the front end and R2's own scaled from 10 uV at 150 kOhm.

| R2 | C2 | Cz | worst SQNR | noise | SNR | SQNR and noise |
|---|---|---|---|---|---|---|
| 150 kOhm | 155 fF | 338 fF | 76.4 dB | 37.0 uV | 76.6 dB | 73.5 dB |
| 200 kOhm | 120 fF | 276 fF | 77.5 dB | 37.4 uV | 76.5 dB | 74.0 dB |
| 250 kOhm | 98 fF | 232 fF | 78.2 dB | 37.9 uV | 76.4 dB | 74.2 dB |
| 300 kOhm | 83 fF | 200 fF | 77.3 dB | 38.3 uV | 76.3 dB | 73.7 dB |

### Amplifier bandwidth

Coefficients fitted at 150 MHz, amplifier at 60 dB.

| GBW | worst SQNR of six |
|---|---|
| 75 MHz | 76.0 dB |
| 100 MHz | 77.6 dB |
| 125 MHz | 77.6 dB |
| 150 MHz | 77.8 dB |
| 200 MHz | 77.8 dB |
| 250 MHz | 77.4 dB |
| 1000 MHz | 75.3 dB |

With the bandwidth, the summing node and the clock-to-DAC delay following the corner, worst of the two Gm*R1 values:

| RC | GBW | summing node | clock to DAC | SQNR |
|---|---|---|---|---|
| 0.8 | 300 MHz | 50 fF | 1.00 ns | 81.1 dB |
| 0.8 | 1000 MHz | 50 fF | 1.00 ns | 80.7 dB |
| 1.2 | 100 MHz | 50 fF | 1.00 ns | 77.6 dB |
| 1.2 | 75 MHz | 50 fF | 1.00 ns | 77.6 dB |

### Clock-to-DAC delay

Coefficients fitted at 1 ns, amplifier at 60 dB and 150 MHz.

| clock to DAC | worst SQNR of six |
|---|---|
| 0.4 ns | 77.5 dB |
| 0.6 ns | 77.6 dB |
| 0.8 ns | 77.7 dB |
| 1.0 ns | 77.8 dB |
<!-- generated by tools/loop_study.py, end -->

<!-- generated by tools/pulse_limit.py, begin -->
## Pulse-response limit

Run of `python3 tools/pulse_limit.py --doc doc/loop.md` (make pulse-limit) on commit ab6bd94 with local changes in budra/ or tools/, 1771 s, loop study only.

The nominal condition is RC 1.0, Gm*R1 0.99, the second integrator's amplifier at 66 dB and 137 MHz with 320 fF on each summing node, which give the integrator's loop crossing that the int2 bench measures at tt, and the DAC 0.59 ns after the rising edge. Each SQNR is the mean noise power of 32 records at -3 dBFS and 31 kHz (32768 samples), one a seed (1 to 32), each with a seeded white input noise of 1 nV/sqrt(Hz). Without that noise the seeds fall on a few limit cycles, whose mix changes with the size of a change, and the mean jumps by tenths of a dB between neighbouring sizes. At the nominal condition a single seed gives 80.06 to 81.81 dB (standard deviation 0.49 dB), the 32 seeds give 80.87 dB with a standard deviation of 0.09 dB over resamples, and seeds 33 to 64 give 80.90 dB.

Each change below is the smallest, from a grid walked outwards and then 6 bisection steps, that costs 1 dB of SQNR. The pulse difference is the worst difference of the adder's response over the 12 decisions after one DAC pulse and its opposite at the next decision, against the nominal loop, in % of the nominal response's peak (budra/pulse.py, error_pct). The opposite pulse keeps v2 within its working swing, where a single pulse of the open loop would take it past 0.8 V.

| change | direction | 1 dB size | value there | SQNR there | pulse difference |
|---|---|---|---|---|---|
| second integrator's gain-bandwidth | up | none within x 10.000 | | | |
| second integrator's gain-bandwidth | down | x 0.567 | 77.7 MHz | 79.84 dB | 11.49 % |
| second integrator's DC gain | up | none within x 10.000 | | | |
| second integrator's DC gain | down | none within x 0.100 | | | |
| v1 capacitance (2 C1 and wire) | up | x 1.268 | 20.32 pF | 79.86 dB | 22.40 % |
| v1 capacitance (2 C1 and wire) | down | x 0.704 | 11.28 pF | 79.65 dB | 44.03 % |
| C2 | up | x 1.241 | 121.7 fF | 79.76 dB | 19.46 % |
| C2 | down | x 0.762 | 74.7 fF | 79.43 dB | 28.62 % |
| Cz | up | x 1.479 | 343.0 fF | 79.75 dB | 32.31 % |
| Cz | down | x 0.702 | 162.8 fF | 79.63 dB | 20.49 % |
| direct-path weight | up | x 1.178 | 0.0805 | 79.72 dB | 17.53 % |
| direct-path weight | down | x 0.806 | 0.0550 | 79.78 dB | 21.03 % |
| clock-to-DAC delay | up | +6.063 ns | 6.653 ns | 79.82 dB | 21.35 % |
| clock-to-DAC delay | down | none within -1.000 ns | | | |
| Gm*R1 | up | none within +0.0700 | | | |
| Gm*R1 | down | -0.0425 | 0.9475 | 79.85 dB | 3.53 % |
| adder node capacitance (time constant) | up | x 6.484 | 7.11 ns | 79.77 dB | 23.39 % |
| adder node capacitance (time constant) | down | none within x 0.100 | | | |

The limit is the smallest of these differences, 3.53 % of the peak (Gm*R1, down). Every single change in the table that costs 1 dB moves the pulse response by at least that much, so a model held within it of the transistors carries none of them alone. Changes that cancel in the pulse response are not covered.

Dividing the gain-bandwidth by 3 (46 MHz) makes a pulse difference of 29.95 %, 8.5 times the limit, and costs 9.21 dB of SQNR.
<!-- generated by tools/pulse_limit.py, end -->
