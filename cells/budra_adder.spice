.subckt budra_adder v2p v2n ddp1 ddp2 ddn1 ddn2 vrefp vrefn hip hin lop lon vss

* UPPER THRESHOLD, +50 MV
* weights 0.8008 (v2), 0.0683 + 0.0683 (direct DAC, 0.48 V between its levels),
* 0.0625 (threshold, 0.48 V between its taps), 20.2 kOhm at the node
xhv2p v2p hip vss rppd w=1u l=97.85u b=0 ; 25.2 kOhm
xhd1p ddp1 hip vss budra_adder_direct_leg
xhd2p ddp2 hip vss budra_adder_direct_leg
xhthp threshold_low hip vss budra_adder_threshold_leg
xhv2n v2n hin vss rppd w=1u l=97.85u b=0
xhd1n ddn1 hin vss budra_adder_direct_leg
xhd2n ddn2 hin vss budra_adder_direct_leg
xhthn threshold_high hin vss budra_adder_threshold_leg

* LOWER THRESHOLD, -50 MV
xlv2p v2p lop vss rppd w=1u l=97.85u b=0
xld1p ddp1 lop vss budra_adder_direct_leg
xld2p ddp2 lop vss budra_adder_direct_leg
xlthp threshold_high lop vss budra_adder_threshold_leg
xlv2n v2n lon vss rppd w=1u l=97.85u b=0
xld1n ddn1 lon vss budra_adder_direct_leg
xld2n ddn2 lon vss budra_adder_direct_leg
xlthn threshold_low lon vss budra_adder_threshold_leg
* THRESHOLD TAPS
* 0.84 and 0.36 V with the legs' current drawn, so the thresholds see 0.6 of the references.
* A long threshold leg to the references themselves would hang a slow line on each node.
xth_high vrefp threshold_high vss rppd w=1u l=38.93u b=0 ; 10 kOhm
xth_mid threshold_high threshold_low vss rppd w=1u l=131.0u b=0 ; 33.7 kOhm
xth_low threshold_low vrefn vss rppd w=1u l=38.93u b=0
.ends budra_adder

* The long legs are drawn as one strip each but netlisted as eight pieces,
* because the kit's rppd lumps a strip's capacitance at its two ends and
* would hide the delay of the leg.

* direct DAC leg, 291 kOhm in eight pieces, with the 4.8 kOhm of its divider in budra_dac
.subckt budra_adder_direct_leg a b vss
xr1 a n1 vss rppd w=0.5u l=70.79u b=0
xr2 n1 n2 vss rppd w=0.5u l=70.79u b=0
xr3 n2 n3 vss rppd w=0.5u l=70.79u b=0
xr4 n3 n4 vss rppd w=0.5u l=70.79u b=0
xr5 n4 n5 vss rppd w=0.5u l=70.79u b=0
xr6 n5 n6 vss rppd w=0.5u l=70.79u b=0
xr7 n6 n7 vss rppd w=0.5u l=70.79u b=0
xr8 n7 b vss rppd w=0.5u l=70.79u b=0
.ends budra_adder_direct_leg

* threshold leg, 323 kOhm in eight pieces
.subckt budra_adder_threshold_leg a b vss
xr1 a n1 vss rppd w=0.5u l=78.76u b=0
xr2 n1 n2 vss rppd w=0.5u l=78.76u b=0
xr3 n2 n3 vss rppd w=0.5u l=78.76u b=0
xr4 n3 n4 vss rppd w=0.5u l=78.76u b=0
xr5 n4 n5 vss rppd w=0.5u l=78.76u b=0
xr6 n5 n6 vss rppd w=0.5u l=78.76u b=0
xr7 n6 n7 vss rppd w=0.5u l=78.76u b=0
xr8 n7 b vss rppd w=0.5u l=78.76u b=0
.ends budra_adder_threshold_leg
