# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix or the reason it is still open.

## PFA PMOS halves starved the tails
The first PFA used one 30u/0.5u PMOS finger per side. At 8 uA it needed a Vsg of 0.52 V, which left 0.19 V for the tail at 1.2 V and none at ss_cold. The SG13G2 low-voltage PMOS model carries far less current per square in wide single fingers and at longer L than its narrow short devices (a 40 um finger carried 1/100 of what a 10 um finger did at the same W/L). The PMOS halves are now 64u/1u in eight 8 um fingers with the body on the source, every wide device in the block is split into fingers of 10 um or less, and v1's common mode moved from 0.5 V to 0.48 V. With 32u/1u halves and v1 at 0.5 V the ss_cold tail margin was 5 mV at the trimmed code and the tails left saturation above code 20, so the code sweep jumped by 0.16 between adjacent codes. With the present sizes the margin at the trimmed code is 235 mV at tt and 67 mV at ss_cold, and the largest step at ss_cold is 0.018 (trim bench, `signoff sim` at each corner).

## CMFB sinks dominated the noise
The first noise estimate was 64 uVrms against 45. Flicker noise of the 4u/2u CMFB current sinks, which inject straight into v1, made up two thirds of it (36 uV each, input-referred). The sinks are now 4u/16u, and the PMOS tails went from 16u/2u to 64u/4u. The estimate fell to 38 uVrms at tt (`signoff sim` of the noise bench), and to 37.0 uVrms once the PMOS halves were widened (CI run on a526c7f).

## Trim read codes above 1 as 0.995
With a 1 mV differential step each way, the settled swing at gains near 100 reached the PFA's nonlinear range, so the gain read low and codes with Gm*R1 just above 1 read 0.993 to 0.996. The step is now 20 uV each way about the null, which keeps v1 within a few mV at any gain that the trim accepts.

## DC solutions above 1 read as good codes
Above Gm*R1 = 1, the DC solution of the test-mode circuit can leave the unstable equilibrium for a railed branch, where the gain reads small and positive (code 16 read 0.91 at tt). A trim that takes the highest qualifying code of a full sweep would pick such a code. The trim now walks up from code 0 and stops at the first code that reads above 0.99, negative, railed or not converged, and fails if the readings stop rising on the way. The readings of that run are kept in tests/cases/trim_readings_tt.csv.

## Gain readings quantised by the echo format
ngspice prints six significant digits, so v(atp) and v(atn) printed apart gave the 40 uV difference to 1 uV, a gain resolution of 0.025. The deck now forms the difference before printing it.

## Second integrator operating point and trim run time
The second integrator's amplifier needs source stepping for every DC solution, which made one trim take several minutes. In test mode R2 is open and Cz carries no DC, so the DC readings now leave the second integrator and the adders out. The noise and node-admittance runs, which need them, still include them.

## Second integrator is not inverter-based
An inverter stage with its input at the 0.5 V summing node needs a PMOS Vsg of about 0.65 V at ss_cold, and 1.08 V leaves 0.58 V. The first cut therefore uses an NMOS-input folded cascode followed by NMOS common-source stages. This misses the specification's inverter-based second integrator and is listed in signoff/pending.

## Whole-circuit transient too slow
The 700-cycle sine did not finish within the bench's 20 minutes with gear integration at reltol = 1e-4. Almost all of the time is device evaluation of about 290 PSP transistors, at about 120 time points a clock cycle. The whole-circuit runs now use reltol = 1e-3 and vntol = 10 uV (see the next entry), and the sine record is 490 cycles after reset: the sinc3 fill, 40 cycles of loop start-up and one period of the 125 kHz tone. That run takes about 11 minutes at tt, trim included, with nothing else on the machine (`signoff sim signoff/budra.toml sine --corner tt`).

## Transient stopped on 'timestep too small'
Whole-circuit runs stopped with 'timestep too small' 0.3 to 0.5 ns after a falling clock edge, when the StrongARMs regenerate, while the loop itself was converting normally. It happened at v1p, vinp, iref and clk, in four of about twenty runs, both with trtol = 20 and with the default trtol. A copy of the run that stopped at 4.78 us (dc bench, tt, +0.5 FS) ran through with cshunt = 0.1 fF, which puts that capacitance on every node, with trtol at its default and at 20. A copy of the one that stopped at 3.6 us ran through with cshunt and trtol = 20. The runs now use reltol = 1e-3, vntol = 10 uV, the default trtol and cshunt = 0.1 fF, and a run that still stops this way is repeated once at reltol = 1e-4 (benches/whole.py). 0.1 fF is far below the estimated wire loads of 5 to 30 fF. With trtol = 20 the sine bench was no faster (about 10 minutes either way, and 0.369 against 0.376 % FS), so trtol stays at its default.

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
