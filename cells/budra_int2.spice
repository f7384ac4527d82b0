.subckt budra_int2 v1p v1n v2p v2n legs_on c2_short ibias vrefp vrefn vdd vss
xnetwork v1p v1n sum_p sum_n v2p v2n reference hold hold_b legs_on c2_short vrefp vrefn vdd vss budra_int2_network
xamplifier sum_p sum_n v2p v2n v2p v2n reference hold hold_b ibias vdd vss budra_int2_ota
.ends budra_int2


* Passives, switches and references around the amplifier. The amplifier's
* outputs drive v2p and v2n, so a testbench can open the loop between them.
.subckt budra_int2_network v1p v1n sum_p sum_n v2p v2n reference hold hold_b legs_on c2_short vrefp vrefn vdd vss

* CONTROL INVERTERS
xlegs_off_n legs_off legs_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlegs_off_p legs_off legs_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_b_n hold_b c2_short vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_b_p hold_b c2_short vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_buffer_n hold hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_buffer_p hold hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT LEGS
* v1p feeds sum_p, whose C2 returns from v2n
xleg_switch_p v1p leg_p legs_on legs_off vdd vss budra_int2_leg_switch
xleg_switch_n v1n leg_n legs_on legs_off vdd vss budra_int2_leg_switch
xr2_p leg_p sum_p vss budra_int2_line l=61.19u ; R2 250 kOhm, eight pieces
xr2_n leg_n sum_n vss budra_int2_line l=61.19u
xcz_p sum_p v1p cap_cmim w=12.381u l=12.381u ; Cz 232 fF
xcz_n sum_n v1n cap_cmim w=12.381u l=12.381u

* V1 DAMPING
* The drawn PFA's source nodes carry enough wiring capacitance to bypass the
* degeneration above about 20 MHz, so its negative conductance there exceeds the
* loss of the v1 nodes. 20 kOhm in series with 1.6 pF across v1 restores a
* positive conductance above 5 MHz and adds almost none in the band.
xdamp_r v1p damp vss rppd w=1u l=77.86u b=0 ; 20 kOhm
xdamp_c damp v1n cap_cmim w=32.6u l=32.6u ; 1.6 pF

* RESONATOR LEGS
* v2n returns to v1p and v2p to v1n, opened in test like R2
xrg_switch_p v1p rg_p legs_on legs_off vdd vss budra_int2_leg_switch
xrg_switch_n v1n rg_n legs_on legs_off vdd vss budra_int2_leg_switch
* A T network a side gives 4.44 MOhm of transresistance from 1.1 MOhm of rppd:
* 100 kOhm from v2, 59.8 kOhm between the two middle nodes, 1 MOhm to v1.
xrg_series_p rg_p rg_mid_p vss budra_int2_line l=244.78u ; 1 MOhm, eight pieces
xrg_series_n rg_n rg_mid_n vss budra_int2_line l=244.78u
xrg_source_p rg_mid_p v2n vss rppd w=0.5u l=195.82u b=0 ; 100 kOhm
xrg_source_n rg_mid_n v2p vss rppd w=0.5u l=195.82u b=0
xrg_shunt rg_mid_p rg_mid_n vss rppd w=0.5u l=117.1u b=0 ; 59.8 kOhm

* FEEDBACK CAPACITORS
* C2 is 1.7 times the first cut's, which takes v2 to 0.6 of its swing, because
* the amplifier compresses above about 0.2 V differential at ff_hot_lv. The adder
* takes the direct path and the thresholds to 0.6 to match, so the loop is the same.
xc2_p sum_p v2n cap_cmim w=8.031u l=8.031u ; C2 98 fF
xc2_n sum_n v2p cap_cmim w=8.031u l=8.031u

* RESET AND TEST
* The stages have no tail on the output side, so the amplifier amplifies common
* mode. A short across each C2 would close a positive common-mode loop through
* it. Reset and test therefore short sum_p to sum_n and v2p to v2n instead, which
* also empties C2, and hold the summing nodes at 0.48 V.
xsum_short sum_p sum_n hold hold_b vdd vss budra_int2_switch
xout_short v2p v2n hold hold_b vdd vss budra_int2_switch
xhold_sum_p sum_p reference_sum hold hold_b vdd vss budra_int2_switch
xhold_sum_n sum_n reference_sum hold hold_b vdd vss budra_int2_switch

* REFERENCES
* 0.48 V = VREFN + 0.35 (VREFP - VREFN), v1's common mode
* 0.55 V = VREFN + 0.4375 (VREFP - VREFN), the output common mode
xref_low vrefn reference_sum vss rppd w=0.5u l=134.4u b=0
xref_mid reference_sum reference vss rppd w=0.5u l=33.6u b=0
xref_high reference vrefp vss rppd w=0.5u l=216u b=0
* In reset and test the summing nodes hang on this node, which must then be an
* AC ground for their common mode, or C2 feeds the output's common mode back.
xref_decap reference_sum vss cap_cmim w=25.7u l=25.7u ; 1 pF
.ends budra_int2_network


* Series switch of a leg. Both devices are barely above threshold at 0.48 V
* and ss_cold, so they are wide.
.subckt budra_int2_leg_switch a b on off vdd vss
xn a on b vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp a off b vdd sg13_lv_pmos w=32u l=0.13u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
.ends budra_int2_leg_switch

* Reset and hold switch
.subckt budra_int2_switch a b on off vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp a off b vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends budra_int2_switch

* Long rppd leg in eight pieces, so its capacitance is spread along it
.subckt budra_int2_line a b vss l=982u
xr1 a n1 vss rppd w=0.5u l={l} b=0
xr2 n1 n2 vss rppd w=0.5u l={l} b=0
xr3 n2 n3 vss rppd w=0.5u l={l} b=0
xr4 n3 n4 vss rppd w=0.5u l={l} b=0
xr5 n4 n5 vss rppd w=0.5u l={l} b=0
xr6 n5 n6 vss rppd w=0.5u l={l} b=0
xr7 n6 n7 vss rppd w=0.5u l={l} b=0
xr8 n7 b vss rppd w=0.5u l={l} b=0
.ends budra_int2_line


* Two-stage inverter amplifier, outp - outn = A*(inp - inn). Each side is two
* inverters, so the current of each stage comes from the bias and not from the
* 0.48 V input: the first stage's PMOS halves share a current-limited supply and
* its NMOS halves are mirrors whose gates take the signal through capacitors,
* and the second stage's inverters share a current-limited supply. The output
* common mode is sensed at sensep and sensen, separate pins so that a testbench
* can break both loops at the outputs, and steers part of the first stage's
* supply current.
.subckt budra_int2_ota inp inn outp outn sensep sensen reference hold hold_b ibias vdd vss

* Mirrors are ratioed in fingers of one size per family: NMOS 4u/2u and
* PMOS 8u/0.5u, 5 uA each.

* BIAS
xbias_diode ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u ; 10 uA
xbias_sink bias_p ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xbias_p_diode bias_p bias_p vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u

* FIRST STAGE
* The PMOS halves take the 0.48 V summing nodes directly and share a current-
* limited supply, which the CMFB steers. The NMOS halves would be in strong
* inversion at 0.48 V at ff_hot, so their gates take the signal through
* a capacitor and their DC from a replica diode, which also sets their current.
xfirst_source first_high bias_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 5 uA fixed
xfirst_steer first_high cmfb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u ; about 6 uA from the CMFB
xfirst_p_p first_p inp first_high first_high sg13_lv_pmos w=32u l=1u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u
xfirst_p_n first_n inn first_high first_high sg13_lv_pmos w=32u l=1u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u
xfirst_n_p low_p gate_p vss vss sg13_lv_nmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u ; 5 uA, long for flicker noise
xfirst_n_n low_n gate_n vss vss sg13_lv_nmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
* The NMOS output resistance of this kit hardly grows with L, so the NMOS
* halves are cascoded. The cascode gate is a cascode-type diode plus 0.19 V in
* rppd, which leaves the halves 0.13 to 0.22 V across the corners.
xcascode_p first_p cascode low_p vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
xcascode_n first_n cascode low_n vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
xcascode_source cascode bias_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 5 uA
xcascode_shift cascode cascode_diode vss rppd w=0.5u l=75u b=0 ; 38 kOhm
xcascode_diode cascode_diode cascode_diode vss vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
xcouple_p inp gate_p cap_cmim w=18.2u l=18.2u ; 500 fF
xcouple_n inn gate_n cap_cmim w=18.2u l=18.2u
xgate_bias_p first_gate gate_p vss budra_int2_line l=491u ; 2 MOhm, the coupling corner near 100 kHz
xgate_bias_n first_gate gate_n vss budra_int2_line l=491u
* The 2 MOhm legs take microseconds to charge the gates after power-up, and the
* amplifier's outputs sit at ground until they do. Reset and test therefore tie
* the gates to the replica's diode.
xgate_reset_p gate_p first_gate hold hold_b vdd vss budra_int2_switch
xgate_reset_n gate_n first_gate hold hold_b vdd vss budra_int2_switch
xfirst_gate_source first_gate bias_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 5 uA
xfirst_gate_diode first_gate first_gate vss vss sg13_lv_nmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u

* SECOND STAGE
* The PMOS wells are on vdd, so the body effect raises the PMOS source node at
* ff_hot and keeps the output's upper swing. The PMOS halves are short, because
* their gates load the first stage's outputs.
xsecond_source second_high bias_p vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=43.5p ad=43.5p ps=267u pd=267u ; 80 uA
xsecond_n_p outp first_p vss vss sg13_lv_nmos w=12u l=1u ng=3 as=4.08p ad=4.08p ps=26u pd=26u
xsecond_n_n outn first_n vss vss sg13_lv_nmos w=12u l=1u ng=3 as=4.08p ad=4.08p ps=26u pd=26u
xsecond_p_p outp first_p second_high vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=21.8p ad=21.8p ps=133u pd=133u
xsecond_p_n outn first_n second_high vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=21.8p ad=21.8p ps=133u pd=133u

* MILLER COMPENSATION
xmiller_p first_p zero_p cap_cmim w=7.018u l=7.018u ; 75 fF
xmiller_n first_n zero_n cap_cmim w=7.018u l=7.018u
xnulling_p zero_p outp vss rppd w=1u l=5.7u b=0 ; 1.5 kOhm
xnulling_n zero_n outn vss rppd w=1u l=5.7u b=0

* In reset and test the summing nodes are shorted, so the first stage's offset
* alone would rail its outputs apart. They are shorted too.
xfirst_short first_p first_n hold hold_b vdd vss budra_int2_switch

* COMMON-MODE FEEDBACK
xsense_p sensep common_mode vss rppd w=0.5u l=196.4u b=0 ; 100 kOhm
xsense_n sensen common_mode vss rppd w=0.5u l=196.4u b=0
xsense_bypass_p sensep common_mode cap_cmim w=10u l=10u ; 150 fF, well above the pair's gate
xsense_bypass_n sensen common_mode cap_cmim w=10u l=10u
* Split tails with rppd between them cut the pair's transconductance by three, which
* keeps the loop's crossover well below the second stage's common-mode pole.
xcm_tail_a cm_source_a ibias vss vss sg13_lv_nmos w=2.2u l=2u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u ; 2.5 uA
xcm_tail_b cm_source_b ibias vss vss sg13_lv_nmos w=2.2u l=2u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
xcm_degeneration cm_source_a cm_source_b vss rppd w=0.5u l=98u b=0 ; 50 kOhm
xcm_sense cmfb common_mode cm_source_a vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xcm_reference vdd reference cm_source_b vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
* The steering mirror is 2.5:1, so the pair is balanced when the NMOS halves
* take their nominal current and the output sits at the reference. Short
* devices keep the mirror pole far above the loop's crossover.
xcm_diode cmfb cmfb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
.ends budra_int2_ota
