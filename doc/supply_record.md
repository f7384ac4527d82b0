# Supply and reference record

The record runs the sine bench's input (-3 dBFS at 125 kHz, 490 cycles after reset, trim code 6) on the whole circuit at tt twice: with ideal VDD, VREFP and VREFN sources, and with 10 Ohm and 1.5 nH in series with each (`make supply`, tools/supply_record.py, outside CI). No cell decouples these pins. The tool writes its note only when both runs have finished. The run with the series impedance has not finished, so this note was written from the logs and from the ideal run's saved figures (build/supply/ideal.json).

## Ideal sources

`make supply` started on 2368d20; the ideal run's record names d6aaa40 with uncommitted bench changes, because the tool reads the tree when the run ends, and the changes between them (the shared trim) touch no circuit. Currents are those that each source delivers (negative: the source sinks), averaged over the record after reset and at their extremes on ngspice's own time points. The charge per code step is the slope of a straight-line fit of the charge that a pin carries in each clock period, from the rising edge that changes the DAC, against the size of that code step. The record holds 147 periods without a step, 297 with a step of 1 and 46 with a step of 2.

| pin | average | highest | lowest | charge per code step | charge in a period without a step |
|---|---|---|---|---|---|
| VDD | 210.8 uA | 1807 uA | 79 uA | 57.0 fC | 6542 fC |
| VREFP | 34.6 uA | 560 uA | -83 uA | 17.4 fC | 1066 fC |
| VREFN | -26.5 uA | 93 uA | -437 uA | -16.5 fC | -814 fC |

VREFN must sink 26.5 uA on average and up to 0.44 mA at the clock edges, so a reference buffer that can only source current cannot drive it. The same run gives 0.2945 mW (VDD and VREFP counted at VDD) and a sinc3 amplitude error of 0.079 % FS. The dc bench prints each pin's average current at every corner in CI, and the datasheet takes those.

## Series impedance

Every attempt with the series impedance stopped on 'timestep too small' at the node between the resistor and the inductor in VDD:

| netlist at that node | stop |
|---|---|
| cshunt's 0.1 fF alone | 0.98 us, and 1.92 us at reltol = 1e-4 |
| 10 fF (tools/supply_record.py on 2368d20) | 5.69 us, 2.27 us with abstol = 0.1 nA, 6.95 us at reltol = 1e-4 |
| 100 fF, copy of the deck | 0.98 us |
| 1 pF, copy of the deck | 1.08 us |
| 10 fF and 100 Ohm across each inductor, copy of the deck | 2.27 us |
| 10 fF with the inductor ahead of the resistor, copy of the deck | 1.23 us |

The stops come every 1 to 7 us, against one in about 35 to 45 us in the whole-circuit runs with ideal sources. A likely reason is that the macro's supply node carries only the estimated wire loads and the devices' own capacitance, so behind 1.5 nH the clock edges' current spikes (up to 1.8 mA) have almost nothing to draw on within a short step. The drawn macro's wells, gates and any decoupling will put picofarads across VDD, and the record should be run again with that capacitance once the macro is drawn. Until then the effect of the pin impedance on the code is not known, and the datasheet says so.
