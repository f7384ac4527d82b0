# Drawn core

budra_int1 is drawn by layout/budra_int1.tcl, a Magic script that places the kit's device generators and draws its own straight wiring. The matching is:

- the PFA NMOS pair as d a b b a d in 5 um fingers, and the PMOS pair as x a b b a b a a b x in 8 um finger pairs, each PMOS unit in its own n-well tied to its source
- the PMOS tails as x p n d d n p p n d d n p x
- the three trim tails interleaved unit by unit in every bit (1u/2u units), with the reference and common-mode tail units spread among them and dummies at every row end
- R1 and the degeneration resistors as two series halves each, a b b a between shorted dummies
- C1 as four 32.6 um MIM units (1.6 pF each), a b b a in one row

The centroids are along one axis only. signoff/budra_int1.toml checks the block alone: DRC in the kit's KLayout deck, LVS by Magic and netgen, and the int1_sweep row on the extracted netlist. signoff/budra.toml gives budra_int1 its layout, so every bench that lists budra_int1 simulates the extraction, while the top level keeps its estimated wire loads between blocks.

![budra_int1 layout](budra_int1_layout.png)

