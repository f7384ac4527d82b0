.subckt budra vinp vinn vrefp vrefn iref clk rst_n test trim0 trim1 trim2 trim3 trim4 code_p code_n atp atn vdd vss
xanalog vinp vinn vrefp vrefn iref clk trim0 trim1 trim2 trim3 trim4 atp atn above_hi above_lo
+ element_p1 element_p2 element_n1 element_n2 c1_short c2_short legs_on tp_on vdd vss budra_analog
xlogic clk rst_n test above_hi above_lo code_p code_n element_p1 element_p2 element_n1 element_n2
+ c1_short c2_short legs_on tp_on vdd vss budra_logic

* ESTIMATED WIRE LOADS OF THE CODE OUTPUTS
cw_cp code_p vss 20f
cw_cn code_n vss 20f
.ends budra

* Every analog block with the comparators and the wire loads. The comparator
* outputs and the logic's nets are ports, so a testbench can open the loop at
* the quantizer without a copy of the top level.
.subckt budra_analog vinp vinn vrefp vrefn iref clk trim0 trim1 trim2 trim3 trim4 atp atn above_hi above_lo
+ element_p1 element_p2 element_n1 element_n2 c1_short c2_short legs_on tp_on vdd vss

* ANALOG
xbias iref ipfa iint2 vdd vss budra_bias
xint1 vinp vinn v1p v1n atp atn trim0 trim1 trim2 trim3 trim4 c1_short tp_on ipfa vrefp vrefn cmfb cmfb vdd vss budra_int1
xint2 v1p v1n v2p v2n legs_on c2_short iint2 vrefp vrefn vdd vss budra_int2
xdac v1p v1n element_p1 element_p2 element_n1 element_n2 ddp1 ddp2 ddn1 ddn2 vrefp vrefn vdd vss budra_dac
xadd v2p v2n ddp1 ddp2 ddn1 ddn2 vrefp vrefn hip hin lop lon vss budra_adder

* QUANTIZER
xcmphi hip hin clk above_hi above_hi_b vdd vss budra_cmp
xcmplo lop lon clk above_lo above_lo_b vdd vss budra_cmp

* ESTIMATED WIRE LOADS
* about 0.1 fF/um of Metal2, lengths from the planned floorplan
cw_v1p v1p vss 30f
cw_v1n v1n vss 30f
cw_v2p v2p vss 20f
cw_v2n v2n vss 20f
cw_hip hip vss 5f
cw_hin hin vss 5f
cw_lop lop vss 5f
cw_lon lon vss 5f
cw_ahi above_hi vss 5f
cw_alo above_lo vss 5f
cw_ep1 element_p1 vss 20f
cw_ep2 element_p2 vss 20f
cw_en1 element_n1 vss 20f
cw_en2 element_n2 vss 20f
cw_ddp1 ddp1 vss 10f
cw_ddp2 ddp2 vss 10f
cw_ddn1 ddn1 vss 10f
cw_ddn2 ddn2 vss 10f
cw_clk clk vss 30f
.ends budra_analog
