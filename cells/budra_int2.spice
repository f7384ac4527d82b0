.subckt budra_int2 v1p v1n v2p v2n legs_on c2_short ibias vrefp vrefn vdd vss

* CONTROL INVERTERS
xlegs_off_n legs_off legs_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xlegs_off_p legs_off legs_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2_open_n c2_open c2_short vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xc2_open_p c2_open c2_short vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT LEGS
* v1p feeds sum_p, whose C2 returns from v2n
xleg_switch_p v1p leg_p legs_on legs_off vdd vss budra_int2_leg_switch
xleg_switch_n v1n leg_n legs_on legs_off vdd vss budra_int2_leg_switch
xr2_p leg_p sum_p vss rppd w=0.5u l=294.6u b=0 ; 150 kOhm
xr2_n leg_n sum_n vss rppd w=0.5u l=294.6u b=0
xcz_p sum_p v1p cap_cmim w=20.6u l=20.6u ; 640 fF
xcz_n sum_n v1n cap_cmim w=20.6u l=20.6u

* FEEDBACK CAPACITORS AND RESET
xc2_p sum_p v2n cap_cmim w=10.27u l=10.27u ; 160 fF
xc2_n sum_n v2p cap_cmim w=10.27u l=10.27u
xc2_switch_p sum_p v2n c2_short c2_open vdd vss budra_int2_switch
xc2_switch_n sum_n v2p c2_short c2_open vdd vss budra_int2_switch

* AMPLIFIER
xamplifier sum_p sum_n v2p v2n v2p v2n ibias vdd vss budra_int2_ota
.ends budra_int2


* Series switch of R2. Both devices are barely above threshold at 0.5 V
* and ss_cold, so they are wide.
.subckt budra_int2_leg_switch a b on off vdd vss
xn a on b vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp a off b vdd sg13_lv_pmos w=32u l=0.13u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
.ends budra_int2_leg_switch

* Reset switch across C2. Tens of kOhm at ss_cold still settle C2 in a few ns.
.subckt budra_int2_switch a b on off vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp a off b vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends budra_int2_switch


* Fully differential two-stage amplifier, outp - outn = A*(inp - inn).
* The output common mode is sensed at sensep and sensen, which the
* integrator ties to outp and outn. They are separate pins so that a
* testbench can break both loops at the outputs.
.subckt budra_int2_ota inp inn outp outn sensep sensen ibias vdd vss

* Mirrors are ratioed with m on one finger size per family, because the
* current density of these models changes strongly with finger width. The
* NMOS unit is 2u/2u and the PMOS unit 4u/1u (4u/0.35u in the CMFB
* mirror), 5 uA each.

* BIAS
xbias_diode ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA, two mirror units
xbias_sink bias_p ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_p_diode bias_p bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA

* cascode gates
xcascode_n_source cascode_n bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA
* The cascode gate is a cascode-type diode plus 0.2 V in rppd, so the sinks
* keep 0.2 V across their drains at every corner.
xcascode_n_shift cascode_n cascode_n_diode vss rppd w=0.5u l=78.6u b=0 ; 40 kOhm
xcascode_n_diode cascode_n_diode cascode_n_diode vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same density as the sink cascodes
xcascode_p_sink cascode_p ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA
xcascode_p_diode cascode_p cascode_p vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fold nodes about 0.25 V below vdd

* The sinks are long and wide for output resistance at 0.2 V, so they get
* their own diode of the same size.
xsink_source sink_gate bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA
xsink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* FIRST STAGE
xtail tail ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 30 uA
xinput_p fold_p inp tail vss sg13_lv_nmos w=5u l=0.5u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; weak inversion for gm, L for gain
xinput_n fold_n inn tail vss sg13_lv_nmos w=5u l=0.5u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* top sources, all under the CMFB
xtop_p fold_p cmfb vdd vdd sg13_lv_pmos w=4u l=0.35u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 25 uA, short for a light CMFB node
xtop_n fold_n cmfb vdd vdd sg13_lv_pmos w=4u l=0.35u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* folded branches
xfold_cascode_p first_p cascode_p fold_p vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
xfold_cascode_n first_n cascode_p fold_n vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink_cascode_p first_p cascode_n low_p vss sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
xsink_cascode_n first_n cascode_n low_n vss sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink_p low_p sink_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA
xsink_n low_n sink_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SECOND STAGE
xdriver_p outp first_p vss vss sg13_lv_nmos w=5u l=1u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; first stage output near 0.4 V
xdriver_n outn first_n vss vss sg13_lv_nmos w=5u l=1u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload_p outp bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 45 uA for gm against 11.7 kOhm
xload_n outn bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller compensation with nulling resistor
xmiller_p first_p zero_p cap_cmim w=10.9u l=10.9u ; 180 fF, GBW above 150 MHz
xmiller_n first_n zero_n cap_cmim w=10.9u l=10.9u
xnulling_p zero_p outp vss rppd w=1u l=5.7u b=0 ; 1.5 kOhm, about 1/gm of the driver
xnulling_n zero_n outn vss rppd w=1u l=5.7u b=0

* COMMON-MODE FEEDBACK
xsense_p sensep common_mode vss rppd w=0.5u l=589u b=0 ; 300 kOhm, light load on the outputs
xsense_n sensen common_mode vss rppd w=0.5u l=589u b=0
xsense_bypass_p sensep common_mode cap_cmim w=7u l=7u ; minimum MIM
xsense_bypass_n sensen common_mode cap_cmim w=7u l=7u

* Half of the 0.55 V reference comes from vdd and half from a 5 uA copy
* of ibias in the divider's 50 kOhm. A low supply then offsets a high
* rppd at ss_cold, and the reverse at ff_hot.
xreference_top vdd reference vss rppd w=0.5u l=432.5u b=0 ; 220 kOhm
xreference_bottom reference vss vss rppd w=0.5u l=128.6u b=0 ; 65 kOhm
xreference_source reference bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA

* The pair is degenerated to keep the CM loop near the DM loop's speed.
xcm_tail_a cm_source_a ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xcm_tail_b cm_source_b ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm_degeneration cm_source_a cm_source_b vss rppd w=0.5u l=78.6u b=0 ; 40 kOhm
xcm_sense cmfb common_mode cm_source_a vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small gate load on the sense node
xcm_reference cm_return reference cm_source_b vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm_diode cmfb cmfb vdd vdd sg13_lv_pmos w=4u l=0.35u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; top sources mirror 3:1
xcm_return cm_return cm_return vdd vdd sg13_lv_pmos w=4u l=0.35u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends budra_int2_ota
