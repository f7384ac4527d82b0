# Logic flow

The flow bench and `make flow` run the OpenROAD flow installed with the machine (ORFS under `$FLOW_HOME`, platform ihp-sg13g2) on rtl/budra_logic.sv, from synthesis to the routed and filled layout, through ORFS's own Makefile and scripts. The design files are in flow/ (config.mk, constraint.sdc and three small Tcl hooks), and everything the flow writes goes to build/flow. The run uses two cores and fixed settings and takes about 95 s. Its netlist serves timing and routing only. The SPICE netlist of the whole-circuit benches still comes from rtl/synth.tcl (`make logic`), and both mappings take element_p2 and element_n2 from the element registers' Q_N.

The kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries are loaded together as the flow's two corners, so every repair and the final report see both. The SDC sets a timing derate of 0.95 early and 1.05 late on cells and nets. ORFS carries it into each stage's SDC, and the bench checks that the final SDC still holds it and that the final report read both corners. The final figures come from the routed layout's extraction.

| pins | constraint |
|---|---|
| clk | 31.25 ns, 100 ps edges |
| above_hi, above_lo | change 0 to 4 ns after the falling edge, because the comparators decide while clk is low |
| test | changes at the falling edge |
| rst_n | asynchronous, reaches both registers within 2 ns of the pin, no removal check |
| element_p1, element_p2, element_n1, element_n2 | valid within 1 ns of the rising edge at the clk pin, clock tree included, 42.5 fF load |
| code_p, code_n | valid within 2 ns of the rising edge at the clk pin, 45 fF load |
| c1_short, c2_short, legs_on, tp_on | valid within 2 ns of test or rst_n, 20 fF load (legs_on 120 fF) |

The 1 ns budget comes from the loop. Its excess delay is half a period plus the clock-to-DAC delay, and the loop was fitted with the DAC's drives valid within 1 ns of the edge. The code pins only leave the macro, for a register that takes them at the falling edge.

The flow needs these settings on IHP:

- a clock-tree cluster size of 8 and a buffer distance of 100 um, because Liberty's fanout limit of 8 binds the tree too
- routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a global-routing layer adjustment of 0.3
- fill cells without decaps, placed before detailed routing
- 50 ps of setup and hold margin in the repairs
- a die of 99.8 by 98.3 um for the platform's power ring and TopMetal straps, although the cells take 426 um2

Figures from `signoff sim signoff/budra.toml flow --corner tt` on commit f42cbef (`make flow` prints the same):

| figure | limit | value | worst path |
|---|---|---|---|
| setup_slack_ns | at least 0 | 0.115 ns | clk to element_n1 at the slow corner |
| hold_slack_ns | at least 0 | 0.206 ns | turn to element_n1's register at the fast corner |
| route_violations | 0 | 0 | |

route_violations counts the detailed router's DRC markers, whose report and metric must agree, and the nets that still break the antenna rule after the flow's repair. An unrouted net stops the flow itself, so the bench fails on it rather than counting it. The flow's `make lvs` fails as installed and is not used, and the bench repeats none of signoff's own checks.

