# Long transistor records

`make long` (tools/long_record.py, outside CI) runs the whole circuit at tt on the merged extraction for 5,161 cycles on a coherent -3 dBFS tone near 31 kHz after 256 cycles of settling, with the model on the same input and settings beside it, and a second run of 1,024 cycles at zero input. The tool writes its note only when both records have finished. The sine record has not finished, so this note was written from the run logs and the zero-input run's saved codes.

## Zero input

With both inputs at the common mode (`signoff sim signoff/long/budra_long.toml long_zero --corner tt` on 02d5504), 1,024 cycles after 256 of settling at trim code 6, the code stayed at 0 through all 1,024 cycles, so the transistors sit in the dead zone. The run took 1,407 s of CPU. At the falling clock edges the differential v1 peaked at 20.5 uV and v2 at 1.13 mV. Single-ended, v1 stayed within 0.4853 to 0.4880 V and v2 within 0.5413 to 0.6039 V, so v2's common mode moves by about 60 mV with the clock while its difference stays near zero.

## Sine

Every attempt at the sine record stopped on 'timestep too small' before its end:

| commit | options | stop |
|---|---|---|
| 93fb5bb, test pins open | reltol = 1e-3 | 28.75 us (about 920 cycles), node vinp |
| 02d5504, test pins with 1 pF | reltol = 1e-3 | 33.11 us, node vinp |
| d528382 | reltol = 1e-3 | 33.11 us, node vinp |
| d528382 | reltol = 1e-3, abstol = 0.1 nA | 42.70 us, node clk |

On 93fb5bb and 02d5504 the repeat at reltol = 1e-4 was stopped by hand, because the tool of those commits read the stopped run's probes and could not have written the record. On d528382 the repeat at reltol = 1e-4, about 3.5 hours of ngspice, was stopped to leave the machine to CI. The stops come about once in 1,000 to 1,400 cycles (doc/failures.md), so a record of 5,433 cycles rarely runs through in one piece, and no SNDR, HD2 or HD3 of the transistors exists yet. The model's side was not run either, because the tool runs it after the transistors.
