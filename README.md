# Budra

Budra is a second-order continuous-time delta-sigma modulator hard macro on IHP SG13G2. It is the I-channel baseband ADC of a narrowband sub-GHz IoT receiver, converting a 250 kHz band at a 32 MHz clock into a tri-level code. Its first integrator is a positive-feedback-amplifier (PFA) integrator: a degenerated cross-coupled inverter pair cancels most of the loss of the R1-C1 node, and a 5-bit production trim holds Gm*R1 just below 1, which gives the first integrator a high gain without amplifier current.

## Quick start

The project needs these tools on the PATH: ngspice (45), Verilator, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with ORFS under `$FLOW_HOME` (for the logic flow), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off; a run that ends SIGNOFF OPEN has failed only on rows listed in `signoff/pending`. `make run` needs only Verilator and the Python packages.

Set-up on Debian, from the project's root (pydsm builds from source against OpenBLAS):

    apt-get install libopenblas-dev python3-venv
    python3 -m venv build/venv
    build/venv/bin/pip install -r requirements.txt
    export PATH=$PWD/build/venv/bin:$PATH PDK_ROOT=/path/to/the/kits

The real-number model at a corner on a -3 dBFS, 31 kHz tone, from the settings that the model bench measured there (models/settings), over the five mismatch draws and three noise seeds, in seconds:

    make run                    # tt
    make run CORNER=ss_cold     # or ff_hot

At tt it prints (settings of the CI run of ab6bd94):

    settings: models/settings/tt.settings
    input: -3.0 dBFS at 32.23 kHz
    noise seeds 1, 2, 3, averaged in each draw
    draw 1: SNDR = 74.18 dB
    draw 2: SNDR = 74.35 dB
    draw 3: SNDR = 74.29 dB
    draw 4: SNDR = 75.43 dB
    draw 5: SNDR = 74.33 dB
    SNDR = 74.18 dB, worst of 5 draws (spread 1.25 dB)

`python3 tools/model_run.py models/settings/tt.settings --level -6 --frequency 50e3` takes another tone.

The transistor sine at tt, the whole modulator on a -3 dBFS, 125 kHz tone (prints its figures and draws doc/sine_tt.png), about a quarter of an hour:

    make sine

Tests, the README's test command that CI runs (pytest, then `signoff run` on each configuration in signoff/, then the pending list):

    make test

`.ci/run` installs the packages, builds everything (`make all`: the logic netlist, the budra_int1 layout, its merged extraction and the model) and runs `make test`.

| target | does |
|---|---|
| `make layout` | draws budra_int1 with Magic into build/layout/budra_int1.gds |
| `make merged` | extracts budra_int1 and merges its fingers into build/merged/budra_int1.spice, the netlist that the benches simulate |
| `make model` | builds the real-number model with Verilator into build/model/budra_model |
| `make settings` | copies the model bench's settings of the three corners from a sign-off run (RUN=folder, default build/signoff/budra) into models/settings |
| `make results` | writes doc/results.md and the datasheet's table from the last sign-off run (LABEL names the run) |
| `make plots` | draws the datasheet's curves from models/settings and the trim runs of a sign-off run |
| `make logic-check` | runs the logic's reset test and its bench around the model outside sign-off |
| `make flow` | runs the OpenROAD flow of budra_logic into build/flow and prints the flow bench's figures |
| `make loop` | runs the loop study and rewrites its tables in doc/loop.md |
| `make crossed` | runs each block's shortest bench at the crossed corners and writes doc/crossed_corners.md, outside CI |
| `make crossed-sine` | runs the whole circuit on transistors for 4096 codes at ff_hot_lv (SINE_CORNER), without mismatch and with five draws of every device, the model beside the first, and writes doc/crossed_sine.md, outside CI (hours) |
| `make record-spread SETTINGS=F DRAW=N` | runs the model over 32 realizations of one crossed sine record (4096 codes) from a settings file, with the noise estimate added as power, and prints the spread of its SNDR (seconds) |
| `make room` | runs the production trim on every process at room temperature, at the ends of the supply and temperature ranges and in mismatch draws, and writes doc/room_trim.md, outside CI |
| `make long` | runs the long transistor records at tt and writes doc/long_record.md, outside CI (hours) |
| `make supply` | runs the sine with a series impedance in each supply and reference pin and writes doc/supply_record.md, outside CI |

## Results

Every row of the specification, budra_int1's own row and the project's rows, at each corner, from the clean-clone CI run that the table names. The model rows (sndr, the stretch rows, pulse_response) come from the real-number model with the settings that the model bench measured at that corner, and every other row from ngspice, budra_int1 from its extracted layout. The datasheet (doc/datasheet.md) gives the same table with the pins, modes, trim and curves, and doc/results.md signoff's own table. The stretch rows sndr_stretch and dr_stretch are missed and gate nothing; signoff/pending lists what else is open.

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

The plot is the sine bench's sinc3 output in CI ab6bd94 against the input through the same filter and against the model's output for the same input (tools/plot_sine.py).

![sinc3 output of the sine bench](doc/sine_tt.png)

## Block diagram

```
 vinp/vinn --1k (source)-- R1 --+-- v1p/v1n --[sw-R2 || Cz]-- INT2 (two inverter stages a side, C2, CMFB) -- v2p/v2n --+
                                |   C1 || PFA (-Gm, CMFB at 0.48 V, 5-bit trim)  <-- Rg (T network) --sw-------------+
                                |   atp/atn test taps (test only)                                                    |
                                +-- RDAC (tri-level, 4 x 64k to VREFP/VREFN) <---------+                             |
                                                                                       |                             v
                         code_p/code_n <-- LOGIC (registers at clk rise, test, reset) <-- 2 x StrongARM <-- 2 x passive adder
                                                          |                                              ^  (v2, thresholds,
                                                          +--> DAC switches and direct DAC path ----------+   direct DAC path)
```

| block | file | contents |
|---|---|---|
| budra | cells/budra.spice | top level with estimated wire loads between blocks |
| budra_int1 | cells/budra_int1.spice, layout/budra_int1.tcl | R1, C1 and its reset switch, PFA with CMFB, 5-bit trim mirror, test taps; drawn in Magic and simulated from its extraction with the fingers merged (tools/merge_fingers.py) |
| budra_int2 | cells/budra_int2.spice | R2, Cz, C2, resonator legs, inverter-based two-stage amplifier with CMFB, v1 damping, differential reset |
| budra_dac | cells/budra_dac.spice | four 64 kOhm elements, each netlisted in eight pieces, with switches between VREFP and VREFN, and direct-path switches, each into a divider to the references' midpoint, all driven by the four element drives |
| budra_adder | cells/budra_adder.spice | two passive sums for the +30 mV and -30 mV thresholds, whose legs end on taps of a divider between the references |
| budra_cmp | cells/budra_cmp.spice | StrongARM, SR latch, strobe buffer |
| budra_bias | cells/budra_bias.spice | constant-gm reference on rppd with start-up, IREF mirror |
| budra_logic | cells/budra_logic.spice | kit standard cells, generated by `make logic` from rtl/budra_logic.sv: two element registers and turn, which takes the two code-0 element states in turn, the code decoded for the pins, the mode decode |

The loop is set from a second-order target NTF with optimised zeros (pydsm, out-of-band gain 2.5) and fitted with the loop's whole excess delay, including the adder's settling and the second integrator's bandwidth. doc/loop.md gives the values and the study over RC and Gm*R1.

| pin | direction | description |
|---|---|---|
| vinp, vinn | input | 1.0 Vpp differential full scale at 0.6 V common mode, from a 1 kOhm source |
| vrefp, vrefn | input | DAC references, 1.0 V and 0.2 V, applied with or after vdd |
| iref | input | 10 uA reference current into the macro |
| clk | input | 32 MHz; the code is registered on the rising edge |
| rst_n | input | asynchronous reset, active low; shorts C1 and resets the second integrator |
| test | input | trim mode: DAC at code 0, R2 and resonator legs open, second integrator held with its summing nodes at 0.48 V, v1 on atp/atn |
| trim[4:0] | input | PFA bias code, binary weighted |
| code_p, code_n | output | tri-level code (+1 = 10, 0 = 00, -1 = 01) |
| atp, atn | output | v1p and v1n in test mode only; load 10 MOhm or more |
| vdd, vss | supply | 1.08 to 1.32 V |

## Documents

- doc/datasheet.md: the product's datasheet, with pins, modes, power-up, trim, every row with its source, area and curves
- doc/model.md: the real-number model, its settings and what it leaves out
- doc/loop.md: target NTF, loop values, adder, resonator, R2 choice and the loop study
- doc/crossed_corners.md: each block's shortest bench at the crossed corners
- doc/crossed_sine.md: long transistor sine records at crossed corners, with the model beside them
- doc/room_trim.md: the production trim on every process at room temperature, over supply, temperature and mismatch
- doc/results.md: the final CI run's tables, signoff's own and every row at each corner
- doc/benches.md: what each bench runs and prints
- doc/drawn_core.md: budra_int1's layout and its matching
- doc/logic_flow.md: the OpenROAD flow of the logic, its constraints and settings
- doc/long_record.md: the long transistor records at tt against the model
- doc/supply_record.md: supply and reference currents, and the sine with a series impedance in each pin
- doc/design_review.rst: review findings and the runs that cover them
- doc/failures.md: design failures and their fixes
- signoff/pending: rows and parts not met or not built yet
