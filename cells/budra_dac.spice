.subckt budra_dac v1p v1n element_p1 element_p2 element_n1 element_n2 ddp1 ddp2 ddn1 ddn2 vrefp vrefn vdd vss

* ELEMENTS
* 64 kOhm each, so every node sees 32 kOhm at every code
xrp1 sp1 v1p vss budra_dac_element
xrp2 sp2 v1p vss budra_dac_element
xrn1 sn1 v1n vss budra_dac_element
xrn2 sn2 v1n vss budra_dac_element

* ELEMENT SWITCHES
* A high drive takes its element to VREFN. Code +1 takes both v1p elements to
* VREFN, because the PFA node follows the input, and code 0 one element of each
* side, the two in turn (budra_logic).
xsp1 sp1 element_p1 vrefp vrefn vdd vss budra_dac_switch
xsp2 sp2 element_p2 vrefp vrefn vdd vss budra_dac_switch
xsn1 sn1 element_n1 vrefp vrefn vdd vss budra_dac_switch
xsn2 sn2 element_n2 vrefp vrefn vdd vss budra_dac_switch

* DIRECT PATH TO THE ADDERS
* Separate switches keep the adder legs off the element nodes. They take the
* element drives, so at code 0 the two legs of a node trade places as the
* elements do, and the node keeps its level. Each switch drives an 8k/12k divider
* to direct_mid, so its leg sees 0.48 V between its levels from 4.8 kOhm. Two
* drives are high at every code, so direct_mid carries no current from them.
xdp1 dsp1 element_p1 vrefp vrefn vdd vss budra_dac_direct
xdh_p1 dsp1 ddp1 vss rppd w=1u l=31.15u b=0 ; 8 kOhm
xdl_p1 ddp1 direct_mid vss rppd w=1u l=46.72u b=0 ; 12 kOhm
xdp2 dsp2 element_p2 vrefp vrefn vdd vss budra_dac_direct
xdh_p2 dsp2 ddp2 vss rppd w=1u l=31.15u b=0 ; 8 kOhm
xdl_p2 ddp2 direct_mid vss rppd w=1u l=46.72u b=0
xdn1 dsn1 element_n1 vrefp vrefn vdd vss budra_dac_direct
xdh_n1 dsn1 ddn1 vss rppd w=1u l=31.15u b=0 ; 8 kOhm
xdl_n1 ddn1 direct_mid vss rppd w=1u l=46.72u b=0
xdn2 dsn2 element_n2 vrefp vrefn vdd vss budra_dac_direct
xdh_n2 dsn2 ddn2 vss rppd w=1u l=31.15u b=0 ; 8 kOhm
xdl_n2 ddn2 direct_mid vss rppd w=1u l=46.72u b=0
* 0.6 V between the references, for the dividers
xdm_high vrefp direct_mid vss rppd w=0.5u l=97.9u b=0 ; 50 kOhm
xdm_low direct_mid vrefn vss rppd w=0.5u l=97.9u b=0
xdm_cap direct_mid vss cap_cmim w=25.7u l=25.7u ; 1 pF
.ends budra_dac

* One 0.7 um strip, netlisted as eight pieces because the kit's rppd lumps a
* strip's capacitance at its ends and would hide the element's line delay.
* 0.7 um rather than 1 um cuts the clock-to-DAC delay at ss_cold from 1.03 to
* 0.85 ns for 1.4 times the element mismatch. Eight pieces carry eight pairs of
* end resistances, so each is 21.64 um for 64.0 kOhm in all.
.subckt budra_dac_element a b vss
xr1 a n1 vss rppd w=0.7u l=21.64u b=0
xr2 n1 n2 vss rppd w=0.7u l=21.64u b=0
xr3 n2 n3 vss rppd w=0.7u l=21.64u b=0
xr4 n3 n4 vss rppd w=0.7u l=21.64u b=0
xr5 n4 n5 vss rppd w=0.7u l=21.64u b=0
xr6 n5 n6 vss rppd w=0.7u l=21.64u b=0
xr7 n6 n7 vss rppd w=0.7u l=21.64u b=0
xr8 n7 b vss rppd w=0.7u l=21.64u b=0
.ends budra_dac_element

* element switch, an inverter between the references: about 250 Ohm each way against 64 kOhm
.subckt budra_dac_switch out in vrefp vrefn vdd vss
xmp out in vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xmn out in vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends budra_dac_switch

* direct-path switch into its 20 kOhm divider, about 500 Ohm each way
.subckt budra_dac_direct out in vrefp vrefn vdd vss
xmp out in vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn out in vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends budra_dac_direct
