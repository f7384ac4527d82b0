# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix or the reason it is still open.

## PFA PMOS halves starved the tails
The first PFA used one 30u/0.5u PMOS finger per side. At 8 uA it needed a Vsg of 0.52 V, which left 0.19 V for the tail at 1.2 V and none at ss_cold. The SG13G2 low-voltage PMOS model carries far less current per square in wide single fingers and at longer L than its narrow short devices (a 40 um finger carried 1/100 of what a 10 um finger did at the same W/L). The PMOS halves are now 64u/1u in eight 8 um fingers with the body on the source, every wide device in the block is split into fingers of 10 um or less, and v1's common mode moved from 0.5 V to 0.48 V. With 32u/1u halves and v1 at 0.5 V the ss_cold tail margin was 5 mV at the trimmed code and the tails left saturation above code 20, so the code sweep jumped by 0.16 between adjacent codes. With the present sizes the margin at the trimmed code is 235 mV at tt and 67 mV at ss_cold, and the largest step at ss_cold is 0.018 (trim bench, `signoff sim` at each corner).

## CMFB sinks dominated the noise
The first noise estimate was 64 uVrms against 45. Flicker noise of the 4u/2u CMFB current sinks, which inject straight into v1, made up two thirds of it (36 uV each, input-referred). The sinks are now 4u/16u, and the PMOS tails went from 16u/2u to 64u/4u. The estimate fell to 38 uVrms at tt (`signoff sim` of the noise bench), and to 37.0 uVrms once the PMOS halves were widened (CI run on a526c7f).

## Trim read codes above 1 as 0.995
With a 1 mV differential step each way, the settled swing at gains near 100 reached the PFA's nonlinear range, so the gain read low and codes with Gm*R1 just above 1 read 0.993 to 0.996. The step was cut to 20 uV each way about the null, which keeps v1 within a few mV at any gain that the trim accepts. The entry 'Latched codes read below 1 and rejected fast parts' below replaced the two readings with a staircase of 40 uV steps.

## DC solutions above 1 read as good codes
Above Gm*R1 = 1, the DC solution of the test-mode circuit can leave the unstable equilibrium for a railed branch, where the gain reads small and positive (code 16 read 0.91 at tt). A trim that takes the highest qualifying code of a full sweep would pick such a code. The trim now walks up from code 0 and stops at the first code that reads above 0.99, negative, railed or not converged, and fails if the readings stop rising on the way. The readings of that run are kept in tests/cases/trim_readings_tt.csv.

## Latched codes read below 1 and rejected fast parts
On the ff process with bcs passives at 27 C and 1.2 V, codes 0 to 5 read 0.922 to 0.990 and code 6 read 0.9835, so pick() stopped with 'Gm*R1 does not rise from code 5 to 6' and the part was rejected. Code 6 lies at 1.0028 (node conductance with v1 forced). Above 1 the PFA latches v1 on either side of zero, near +-21 mV at code 6, because its Gm falls with the swing until the node's loss balances it. The null sweep crossed zero at the jump between the two states, and the two separate DC solutions at the null +- 20 uV landed on one branch, whose incremental gain reads below 1. Every higher code read lower still. The locked corners passed only because the code after the pick there reads 0.994 to 0.997, between the target and 1. The trim now takes the coarse sweep's bracket of the null and steps the input up through it in 40 uV steps, each DC point solved from the one below as a tester's source moves. A latched code jumps across zero within one step and reads 0.9995 at code 6, and a staircase that starts on the unstable middle branch falls and counts as above 1 (code 7). tests/test_trim.py holds the three staircases of that run and a cubic model of a latched node over excesses from 1e-7 to 0.03, each of which reads above 0.99 or counts as above 1. `make room` runs the trim on every process at 27 C and 1.2 V, at each end of the supply and temperature ranges and in mismatch draws (doc/room_trim.md).

## Gain readings quantised by the echo format
ngspice prints six significant digits, so v(atp) and v(atn) printed apart gave the 40 uV difference to 1 uV, a gain resolution of 0.025. The deck now forms the difference before printing it.

## Second integrator operating point and trim run time
The second integrator's amplifier needs source stepping for every DC solution, which made one trim take several minutes. In test mode R2 is open and Cz carries no DC, so the DC readings now leave the second integrator and the adders out. The noise and node-admittance runs, which need them, still include them.

## First second integrator was not inverter-based
An inverter stage with its input at the 0.5 V summing node needs a PMOS Vsg of about 0.65 V at ss_cold, and 1.08 V leaves 0.58 V. The first cut therefore used an NMOS-input folded cascode followed by NMOS common-source stages, which missed the specification's inverter-based second integrator. The revision replaces it with two inverter stages a side, whose currents come from current-limited supplies set by the bias, with the first stage's NMOS halves AC-coupled (see the entries on the second integrator below).

## Whole-circuit transient too slow
The 700-cycle sine did not finish within the bench's 20 minutes with gear integration at reltol = 1e-4. Almost all of the time is device evaluation of about 290 PSP transistors, at about 120 time points a clock cycle. The whole-circuit runs now use reltol = 1e-3 and vntol = 10 uV (see the next entry), and the sine record is 490 cycles after reset: the sinc3 fill, 40 cycles of loop start-up and one period of the 125 kHz tone. That run takes about 11 minutes at tt, trim included, with nothing else on the machine (`signoff sim signoff/budra.toml sine --corner tt`).

## Transient stopped on 'timestep too small'
Whole-circuit runs stopped with 'timestep too small' 0.3 to 0.5 ns after a falling clock edge, when the StrongARMs regenerate, while the loop itself was converting normally. It happened at v1p, vinp, iref and clk, in four of about twenty runs, both with trtol = 20 and with the default trtol. A copy of the run that stopped at 4.78 us (dc bench, tt, +0.5 FS) ran through with cshunt = 0.1 fF, which puts that capacitance on every node, with trtol at its default and at 20. A copy of the one that stopped at 3.6 us ran through with cshunt and trtol = 20. The runs now use reltol = 1e-3, vntol = 10 uV, the default trtol and cshunt = 0.1 fF, and a run that still stops this way is repeated once at reltol = 1e-4 (benches/whole.py). 0.1 fF is far below the estimated wire loads of 5 to 30 fF. With trtol = 20 the sine bench was no faster (about 10 minutes either way, and 0.369 against 0.376 % FS), so trtol stays at its default.

It came back with the merged extraction and the DAC in pieces. In the clean-clone CI run of 93fb5bb, two of the nine dc runs (tt at -0.5 FS, ff_hot at +0.5 FS) stopped with 'timestep too small ... trouble with node vinp' at 2.578 and 3.484 us, each at the start of a rising clock edge, and were repeated at reltol = 1e-4 for about twice the CPU; `make long` on the same commit stopped the same way 28.75 us into the long sine record. Each stop repeats at the same instant when its deck is run again. Copies of those decks, each run only up to just past its stop, showed: ngspice's default sparse solver in place of KLU ran through the tt and long decks but stopped at the same instant in the ff_hot deck; maxord = 2 stopped there too; gmin = 1e-10 and abstol = 1e-10 ran through the ff_hot deck; rshunt = 1 TOhm on every node ran through the dc decks but stopped 24.03 us into the long record. The test pins atp and atn were open in conversion: they floated on their couplings, 11.6 fF to vinp, 25 fF to each other and 24 fF to the gate line of C1's short, with only the off test switches' leakage to v1. With 1 pF on each pin, the load of a pad with its ESD or a test bus, all three decks ran through their stops (tt to 2.7 us, ff_hot to 3.7 us, the long sine to 29.5 us), and every whole-circuit and pulse bench now loads the pins so. That did not remove the cause. In the clean-clone CI run of 02d5504, which has the pin load, the dc run at tt and -0.5 FS stopped at 6.641 us, again at the start of a rising clock edge, now with 'trouble with node clk', and a run of the overload bench at tt on the same circuit (`signoff sim`, outside CI) stopped at 12.532 us, 1 ns after a falling edge, also at clk. A copy of that dc deck with abstol = 0.1 nA ran through 6.8 us. The stops are chaotic: every change of options or loads moves the whole trajectory and the stops with it, so a single deck that runs through proves little. The cause is not found. gmin = 1e-10, which passed the ff_hot deck, only moved the stops: a copy of the long sine deck of d528382 stopped at 36.17 us instead of 33.11 us, and a copy of the supply record's deck with 100 fF at the series node at 7.69 us instead of 0.98 us. A stopped run is now repeated first with abstol = 0.1 nA at the same cost, and only then at reltol = 1e-4 (benches/whole.py), and each repeat is printed on the bench's error output. In the CI run of f0e3994 two dc runs stopped (tt at -0.5 FS at 6.641 us and ss_cold at +0.5 FS at 1.814 us, both at clk) and both repeats with abstol ran through.

## Noise analysis could not find its operating point
After v1 moved to 0.48 V, the .noise run stopped at its own DC solution ('timestep too small' at vinp, frequency 0), because ngspice's noise analysis does not step the sources as a plain operating point does. The noise and node-admittance runs now solve the operating point first and pass every node voltage to the analysis as a .nodeset (benches/front_end.py).

## Generator guard ring broke pSD.i
The PFA PMOS were first drawn with the generator's own guard ring, and the kit's DRC deck reported 20 pSD.i errors (pSD must enclose the PMOS gate by 0.30 um), because the ring's nSD sits too close to the gate ends. Each PMOS unit now has its own n-well with a drawn n-tap strip tied to its source, which the body-on-source PFA halves need anyway.

## Magic's rppd did not extract as a device
Magic writes rppd without the EXTBlock layer (111/0), so the first extraction found none of the block's resistors. layout/extblock.py adds EXTBlock over each rppd's pSD after Magic writes the GDS.

## Via pads under the MIMs below minimum area
The lone Metal3 and Metal4 pads in the via stacks under the MIM plates failed M3.d and M4.d (0.144 um2). The pads are now 0.4 um square.

## Narrow NMOS fingers took the NMOS tails' headroom
Drawing the PFA NMOS pair as a common centroid needs at least two fingers a side. With 2.5 um fingers the NMOS tails kept only 57 mV beyond saturation at ss_cold, against 84 mV for the first cut's single 10 um finger. Two 5 um fingers a side keep 69 mV at ss_cold and 101 mV at tt (trim bench, `signoff sim` on the schematic at each corner, on the layout branch before the margins were read from node voltages).

## Single-resistor bias in the block bench
The first int1_sweep bench fed ibias from a current set by one rppd, which moves as 1/R, while the current of the macro's constant-gm reference moves about as 1/R squared. At ss_cold Gm*R1 then reached 1.70 at code 31 and the largest step was 0.061. The bench now feeds the block from a constant-gm source on rppd and reads 0.0154 at ss_cold.

## Second integrator, NMOS halves starved by a tail
The first inverter-based amplifier put a tail under the first stage's NMOS halves. Their drains were left 0.12 V, and the stage gave 30 dB. The tail was removed, and the first stage's current is set by a current-limited supply on its PMOS side.

## Second integrator, NMOS halves DC-coupled at 0.48 V
With their gates on the 0.48 V summing nodes, the NMOS halves needed 0.31 V of saturation voltage at ff_hot against 0.23 V available, and the gain fell to 27 dB. Their gates now take the signal through 500 fF and their DC through 2 MOhm of rppd from a replica diode, which also sets their current.

## Second integrator, NMOS output resistance
Going from L = 4 um to 8 um moved the NMOS halves' output conductance only from 2.1 to 1.8 uS, because this kit's NMOS output conductance hardly falls with L, and the first stage stayed near 35 dB. The NMOS halves are now cascoded, with the cascode gate a diode plus about 0.19 V of rppd.

## Second integrator, output stage in triode at ff_hot
The second-stage PMOS was in triode at ff_hot. Its wells moved to vdd and its NMOS became narrower. A 128u/1u PMOS then held the gain-bandwidth near 60 MHz whatever the Miller capacitor, so it became 64u/0.5u.

## Second integrator, common-mode margin with the real adder
The common-mode loop had 38 degrees of margin with the real adders, against 55 to 60 degrees with the block bench's adder model. A 300 kOhm and 75 fF sense network made a pole-zero pair, and the crossover sat near the second stage's common-mode pole. The sense is now 100 kOhm and 150 fF a side and the sensing pair is degenerated. The 0.48 V hold node, an 87 kOhm divider tap, also fed C2's charge back into the common mode in reset (47 degrees at ss_cold), and 1 pF of decoupling there raised it to 58.5 degrees.

## Loop fit with an ideal amplifier
A fit with an ideal second-integrator amplifier lost about 3.6 dB at RC 0.8 once a 150 MHz amplifier was in the loop study. The integrator's feedback factor is about 0.16, so its closed-loop bandwidth of about 25 MHz delays the Cz path. The amplifier's bandwidth is now part of the fit.

## Loop fit with the trimmed leak
A fit that included the trimmed first-integrator leak (Gm*R1 of 0.97) drove the resonator out (Rg to its bound) and lost 2 to 3 dB. The fit now takes Gm*R1 = 1 in test mode, which keeps only the leak that R2 and Rg add in conversion.

## Resonator as one long leg
A plain resonator leg of 7 to 8 MOhm would be about 14 mm of rppd with microseconds of distributed delay. It is a T network a side instead: 100 kOhm from v2, 32 kOhm between the two middle nodes and 1 MOhm to v1, 7.35 MOhm of transresistance from 1.1 MOhm of rppd.

## First loop study scaled RC twice
The first cut's loop study scaled every resistor and every capacitor by the RC factor, so its RC 0.8 and 1.2 cases were really RC products of 0.64 and 1.44. The present study scales each by the square root of the factor.

## Extracted core doubled the whole-circuit run time
The drawn budra_int1 extracts as 309 transistors (unit devices of the interleaved trim arrays, and dummies) and about 1,000 wiring capacitors, against about 40 transistors in its schematic. With the new second integrator and the eight-piece rppd legs, a whole-circuit run took about 3.2 s of CPU a clock cycle at tt, against 1.4 s for the first cut. The whole-circuit runs now print every 2 ns instead of 0.5 ns, which also caps ngspice's internal step at 2 ns. A 76-cycle run at tt then took 186 s against 244 s, with the same codes at every clock.


## v1 nodes negative above 20 MHz with the drawn core
With the drawn budra_int1 and the new second integrator, the node-admittance bench read -0.31 (conductance times Req) at 100 MHz, where the schematic read +0.038. Opening R2 or shrinking Cz did not move it, so it comes from the PFA: the wiring of its source nodes bypasses the 28 kOhm degeneration above about 20 MHz, and the larger Gm outweighs the nodes' loss there. The first cut's 640 fF Cz had masked it. The admittance still showed no right-half-plane pole (its locus crosses the real axis only at positive conductance), but the row holds the conductance itself positive. The second integrator's cell now puts 20 kOhm in series with 1.6 pF across v1, which adds 50 uS above 5 MHz and about 0.1 uS in the band. The lowest figure is then 0.036 to 0.041 at the three corners, at 140 to 250 kHz (`signoff sim` of node_admittance at each corner). A series resistor with Cz alone reached only -0.03 at 10 kOhm.

## Start-up bench ran past its time at ss_cold
A whole-circuit cycle costs about 2.8 s of CPU at tt and 4 s at ss_cold with the extracted core, so the start-up bench's 2 us ramp and 400 cycles did not finish within its 30 minutes at ss_cold. The ramp is now 1 us and the record after reset 280 cycles, with the last 64 sinc3 outputs held, and the whole-circuit benches have 45 minutes. The dc bench runs 250 cycles instead of 300.

## Second integrator dead for microseconds after power-up
A start-up transient with the inverter-based second integrator (supply ramp, +0.5 FS held through reset) showed both v2 outputs at ground through reset and for about 2 us after release, with v1 railed at 270 mV and the code at 0. The first-stage NMOS gates take their DC through 2 MOhm legs onto about 1.5 pF, so after power-up they charge for microseconds, and until then the first stage holds the output inverters low. Reset and test now tie those gates to the replica's diode through switches. The same transient then holds v2 at 0.575 V common mode in reset, and the loop converts from the first cycle after release (v1 within about +-60 mV, summing nodes within 10 mV of each other). The dc and sine benches start from an operating point, so they could not see it.

## Overload bench record too short for its own hold
Shortening the overload bench to 250 cycles after the overload left 61 sinc3 outputs, fewer than the 64 that the bench requires to hold, so the CI run of 0b263bf stopped that bench without a figure although the sinc3 output stayed within 0.2 % FS of +0.5 FS from its first output. The record is now 280 cycles (91 outputs), like the start-up bench's.

## Model SNDR below 72 dB at ss_cold, from the damping capacitor
The first run of the model bench at every corner gave 74.8, 70.7 and 74.6 dB at tt, ss_cold and ff_hot (`signoff sim signoff/budra.toml model` on commit 1fceb45, with the logic's clock-to-DAC figure added). The model took C1 and the damping network from the kit at each corner. The damping network's 1.6 pF acts across v1 in the band, so the v1 node had 9.6 pF where the loop was fitted for 8 pF, and the first integrator's coefficient was 17 % low. At ss_cold, where every RC product is already 1.21 of nominal, that cost about 3 dB. The same model without the damping network read 74.0 dB at ss_cold. C1 is now four 1.6 pF units (6.4 pF), so C1 and the damping capacitor are together the 8 pF of the fit, and budra_int1 was drawn again with the smaller units.

## Clock to the DAC current over 1 ns at ss_cold
Timed at the switch gate, the clock-to-DAC delay read 0.30 to 0.47 ns. Each 64 kOhm element is an rppd strip, a distributed line that the kit's model lumps at its ends, so netlisted as one piece it hid the line's delay. Netlisted in eight pieces and timed at the centroid of the differential current step, the 1 um elements gave 0.76, 1.03 and 0.61 ns at tt, ss_cold and ff_hot, over the loop's 1 ns at ss_cold (logic_tran bench, `signoff sim` at each corner, on the netlist that commit 6601558 then drew 0.7 um wide). The elements are now 0.7 um wide, which gives 0.60, 0.85 and 0.46 ns for 1.4 times the element mismatch.

## DAC element mismatch folded the tone into its second harmonic
With five mismatch draws at each corner, the model gave 65.5 to 74.4 dB at tt (model bench on commit 1130302). Code 0 takes one element of each side to VREFP and the other to VREFN, so the zero state carries the elements' mismatch (about 21 nA sigma with 0.7 um elements, from 40 draws of budra_dac), and an error present only at code 0 folds the signal into its even harmonics. The same draws with the zero state's current set to half the sum of the +1 and -1 currents gave 74.1 to 75.2 dB. The logic now alternates the two ways of taking code 0 (turn), and 40 draws on transistors showed that the mean of the two zero states equals half the sum of the +1 and -1 states to 0.02 nA, so the even-order error cancels and the alternating rest is shaped. The SNDR spread over the draws fell to 0.3 dB at tt.

## Four more flops doubled the whole-circuit run time
The first rotation registered all four element drives beside the code and swap registers, seven flops. A 60-cycle whole-circuit run then took 1.68 s of CPU a cycle at tt, against 0.83 s before the change. Each element drive is the complement of the first element of the other side, so two element registers and turn now hold everything, the elements and the direct path switch straight from their Q and Q_N, and the code is decoded for the pins only. The same run takes 1.29 s a cycle. The rest of the rise over 0.83 s comes from the rotation's switching at every code 0 (0.95 s a cycle with turn held). These figures come from 60-cycle runs at +0.5 FS and tt under `signoff sim`, from a bench that was not committed.

## Code pins decoded after the flops missed their budget
Decoding the code from the element registers put one gate between the flops and the code pins, and the flow read -0.12 ns of setup slack against the 1 ns budget that the DAC switches need. The direct path now switches from the element drives, so the code pins only leave the macro, and they get 2 ns, which still leaves a register at the falling edge more than 13 ns. The flow reads 0.115 ns of setup slack on the element drives and 0.206 ns of hold slack.

## Second integrator slower in the loop than the fit assumed
The model took the summing node's load as the loop study's 50 fF. The int2 bench's loop crossing (8.8 MHz at tt against the 18 MHz that 50 fF and 111 MHz give) shows about 420 fF, most of it the first stage's PMOS gates and the coupling capacitors of its NMOS halves. With that capacitance the model's SNDR at ff_hot fell to 69.2 dB (70.0 dB SQNR), below the 72 dB row. The Miller capacitors are now 50 fF instead of 100 fF, which raises the loop crossing to 10.1 to 14.1 MHz and the open-loop gain-bandwidth to 118 to 145 MHz, with the differential phase margin at 77 degrees or more and the common-mode margin at 51 degrees or more (int2 and stability benches at each corner on commit 5a2f428).

## Model's second integrator too simple for the pulse response
The pulse response with the loop open showed the model 11 to 14 % of the peak off the transistors with the summing node's capacitance fitted, most of it in the first two decisions. The transistors' v2 moves within a nanosecond of the DAC edge. An ac reading of the integrator alone showed the response linear and slow, so the fast part is not the amplifier. The adder legs pull v2 through the integrator's closed-loop output impedance, about 400 Ohm at 1 MHz and 3 kOhm at 30 MHz, and the comparators' precharge kicks the nodes by about 0.4 times their difference for a nanosecond. The model now fits its second integrator to the int2 bench's measured responses from v1 to v2 and to the summing node and to its output impedance, lets the adders pull v2 through that impedance, and carries the precharge kick that the adder bench measures. The difference fell to 3.5 to 3.9 %.

## Single pulse drove the open loop out of range
One DAC pulse with the loop open takes v2 to 0.85 V differential within twelve decisions, where the inverter-based second integrator compresses, while the loop keeps v2 within about 0.36 V at -3 dBFS. The pulse response is therefore taken as a pulse and its opposite at the next decision, which keeps v2 within 0.2 V, and the loop study's limit is taken on the same excitation.

## Model gain 0.3 % off the transistor sine
The model bench read R1 as the schematic's one 73.7 um strip, while the layout that the benches simulate draws it as two halves with heads of their own, 70 Ohm more at tt. With R1 read as netlisted, the model's sinc3 output moved from 0.31 % above the transistors' to 0.04 % below, and sine.model_agree_pct_fs from 0.113 to 0.018 % FS (sine bench at tt on commits 66d494d and 9b1b965). The schematic now draws R1, the degeneration resistors and the reference divider in the layout's pieces.

## Series inductance in the supply record stopped the transient
The first run of the supply record, with 10 Ohm and 1.5 nH in series with VDD, VREFP and VREFN, stopped at 0.98 us with 'timestep too small' at the node between the resistor and the inductor in VDD, and its repeat at reltol = 1e-4 at 1.92 us. That node had only cshunt's 0.1 fF. With 10 fF on each of the three nodes, about the package lead's own capacitance and 3 kOhm at 5 GHz, a copy of the run went through 2.5 us, and tools/supply_record.py puts it in.

## 10 GOhm across C2 left the int2 bench on its transient fallback
Each Tian-probe copy in conversion is an open-loop amplifier at DC, because C2 blocks the output's return to the summing nodes, and the bench's operating point came only from ngspice's transient fallback (vout_cm 0.5724 V at tt against 0.5678 V from a converged solution). 10 GOhm across each C2, as benches/front_end.py uses, gives a DC loop gain of about 0.05, and gmin and source stepping still failed at tt and ss_cold. On branch int2-swing (150f4b1, not merged) the copies return the output difference to the summing nodes through a transconductance behind a low-pass at 1.6e-13 Hz, which leaves the common mode and every ac figure alone. Test and reset short the outputs, so they keep only the common-mode probes, which drops four copies. The operating point then converges at tt and ff_hot, and at ss_cold the first op still falls back on the transient (`signoff sim signoff/budra.toml int2` at each corner on 150f4b1). Main keeps the bench without these copies until the second integrator is biased again, so the CI runs still note the fallback.

## Second integrator's gain over swing at ff_hot not recovered
With the gain read over +-0.3 V of differential output (int2 bench on branch int2-swing, 150f4b1, not merged), ff_hot falls from 61.7 dB at balance to 55.0 dB at +-0.3 V. The cascodes are 23 mV into triode at balance, but at +0.3 V the output PMOS on the high side is 88 mV into triode as well, because the first stage's outputs sit one NMOS gate voltage (0.37 V) above ground while the output rises to 0.70 V. We tried three changes, each run on a copy of the int2 deck cut to its swing copies and a 1 Hz reading, not committed:
- second-stage NMOS 8u/1u instead of 12u/1u: 59.2 dB at ff_hot, and xsecond_source at ss_cold keeps 1.5 mV beyond saturation instead of 25 mV
- the same with the PMOS bias diode and its current sources twice as wide: 59.2 dB at ff_hot, 11 mV at ss_cold
- the same with the NMOS at 4u/1u and the output PMOS 96u/0.5u: 59.9 dB at ff_hot (60.8 dB at balance), -21 mV at ss_cold

Raising the first stage's output level helps ff_hot and costs the second stage's current source at ss_cold the same amount, since ss_cold has only about 90 mV of slack for both output-side devices at +0.3 V. The cell is unchanged. A fix needs either a lower output common mode or a second-stage supply whose source keeps its margin at ss_cold, and both reach beyond budra_int2.

## SNDR on transistors below 72 dB at ff_hot_lv and ff_hot
The whole circuit on transistors, 4096 codes after 256 of settling at -3 dBFS (the crossed sine bench of 91a1873, with its tone still on an odd bin at 39.06 kHz), read 66.60 dB with the .noise estimate at ff_hot_lv (67.20 dB without it, HD2 -79.9 dBc, HD3 -79.1 dBc) and 70.38 dB on one mismatch draw there, and 70.82 dB at the locked corner ff_hot, against 72 dB. tt and ss_cold read 73.28 and 73.04 dB. The model read 72.48 dB at ff_hot_lv and 73.29 dB at ff_hot. The cause is the second integrator's output range. Swept open-loop with the adders as load, its amplifier keeps 61 dB at balance at ff_hot_lv but 50.3 dB at +-0.3 V differential, and saturates at +-0.41 V (+-0.48 V at ff_hot, +-0.69 V at tt, +-0.75 V at ss_cold), while v2 peaked at 619 mV. Its second stage is an inverter whose PMOS sources share a current-limited node one NMOS and one PMOS gate voltage above ground, so the output's upper limit falls with the threshold voltages at fast and hot corners, and ss_cold leaves no headroom to raise it.

The loop now runs v2 and the comparators' unit at 0.6 of their first values. C2 went from 57 to 98 fF, and the adder's direct and threshold contributions to 0.6 through dividers (the direct-path switches drive 8k/12k dividers to the references' midpoint, the threshold legs end on taps at 0.84 and 0.36 V), with the v2 legs unchanged, so the amplifier keeps its load and DC gain. Cz and the resonator were refitted. Runs of 2048 codes at ff_hot_lv and 46.9 kHz compared the ways to do it: the first design read 72.59 dB, v2 at 0.6 and 0.45 of its swing through heavier v2 legs 76.29 and 75.16 dB, which cost the amplifier 3 to 5 dB of DC gain and the int2_dc_gain row at ff_hot, and v2 at 0.5 through dividers 76.13 dB. At 0.5 the model's open-loop pulse response differed from the transistors' by 4.94 % at tt and 4.96 % at ss_cold against the row's 4.79 %, because about 2.3 mV of the difference does not scale with the unit. Threshold legs of 669 kOhm to the references themselves, tried first, hung a slow line on each adder node and left 95.3 % of the direct step at ss_cold. With C2 doubled the amplifier's loop kept 60.5 deg of phase margin at ss_cold and its output impedance peaked near 40 MHz, beyond the model's two-pole form, so the Miller capacitors went from 50 to 75 fF.

The model now passes the amplifier's output through its measured DC transfer and adds the comparators' kick at the falling edge. With the first design and the DC transfer alone it fell to 35 dB at ff_hot_lv, because the transfer saturates harder than the transistors' v2, which peaked well above the DC limit. HD2 at ff_hot_lv stays near -76 dBc without mismatch in every run of the new loop, so it does not come from v2's swing, and with budra_int1 as its schematic instead of its extraction the record read -77.3 dBc, so it does not come from the layout either. Its source is not found.

## Symmetric Hann window read leakage as second harmonic
budra/spectrum.py and budra/harmonics.py windowed records with numpy's hanning, the symmetric window whose period is one point short of the record. It leaks a tone coherent with the record into every bin: a pure sine reads HD2 -77.3 dBc and 77.1 dB SNDR in 2048 codes with the tone on bin 3, -78.3 dBc in the centre bin of HD2 and 77.5 dB with the tone on bin 2 (the case of issue 27), and 80.5 dB in 4096 codes on bin 4. The "HD2 near -76 dBc without mismatch" of the 2048-code runs at 46.9 kHz and 31.25 kHz, and the -77.3 dBc that the same record read with budra_int1 as its schematic, were mostly this leakage; the figures of those records read 1 to 3 dB low. Both now use the periodic Hann window (spectrum.hann), under which a coherent tone stays in its three bins, and tests/test_spectrum.py holds a pure tone's SNDR above 150 dB. Taking the leakage out of the issue's figures leaves the draw at about 73.0 dB without noise and 71.1 dB with it, still short of 72 dB, and the circuit without mismatch at about 78 and 73.7 dB.

## SNDR with a mismatch draw at ff_hot_lv (issue 27)
The records that issue 27 reported, 2048 codes with the tone on bin 2, read 71.69 and 70.20 dB on one draw and 74.93 and 72.22 dB without mismatch, with HD2 near -74 and -76 dBc. We ran the same case again on 432d7e6 (seed 7, and without mismatch; budra_int1 extracted, the other blocks schematic, as in every record below) and read each record with both windows. With numpy's symmetric window the draw read 73.74 dB (71.54 dB with 41.8 uVrms), HD2 -74.8 dBc in its centre bin, and the circuit without mismatch 73.25 dB, HD2 -73.4 dBc; with the periodic window the same codes read 78.49 and 78.52 dB (73.76 and 73.77 dB with the noise), HD2 -100.7 and -88.5 dBc. The second harmonic without mismatch was the window's leakage (section above), not the circuit.

To find what a draw adds, four more records of seed 7 at 2048 codes kept the mismatch in one group of blocks and took it out of the rest (mm_ok = 0 on every device of the others, the standard cells of the logic copied with it; scratch worktrees of 432d7e6, not committed). They read, without noise: 78.56 dB with the draw in budra_int1 alone, 77.82 dB in the logic and the DAC, 75.49 dB in budra_int2, 80.22 dB in the adders, comparators and bias, against 78.52 dB without mismatch. None shows a harmonic above -82 dBc. The model puts one record's spread at about 1.5 dB (doc/model.md, One record at ff_hot_lv), so only the second integrator's 3 dB might be more than the spread, and it sits in the noise at the top of the band, not in a harmonic. The first integrator's even term, which a draw sets through the PFA's offset and compression (0.055/V on seed 7, from its static transfer), moves the model's second harmonic by less than 0.1 dB.

The 4096-code records of `make crossed-sine` on 432d7e6, with the periodic window, read 74.16 dB with the noise estimate without mismatch (79.86 dB without it, HD2 -89.2 dBc), 74.59 dB on seed 7, 72.01 dB on seed 8 (HD2 -80.7 dBc) and 73.66 dB on seed 9. The row without mismatch took no figure in that run, because the shared model binary was rebuilt with a new setting while the record ran and its model part stopped. It ran again on c1a3f23 with two more draws: 74.16 dB without mismatch (the same codes as before, and the model beside it 76.94 dB without noise), 74.17 dB on seed 10 and 72.53 dB on seed 11 (doc/crossed_sine.md). Every row of the five draws meets 72 dB, seed 8 by 0.01 dB. Seeds 8 and 11 carry a second harmonic of -80.7 and -77.6 dBc that the circuit without mismatch does not, so a draw does add an even-order error on some parts; the runs with one group of blocks drawn were made on seed 7 only, which shows none, and its source is not found.

The noise estimate alone limits the SNDR to 75.5 dB at ff_hot_lv. A copy of the record's .noise deck with the contributions printed puts 87 % of its power in budra_int1 (the PMOS tails, the PFA's NMOS pair with its flicker noise, the PFA's PMOS pair, the CMFB sinks, the NMOS trim tails, the degeneration resistors and R1, in that order), 7 % in budra_int2 and 5 % in the DAC. More margin at this corner needs a quieter first integrator, whose layout would change with it; the circuit is unchanged in this work.
