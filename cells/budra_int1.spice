.subckt budra_int1 vinp vinn v1p v1n atp atn trim0 trim1 trim2 trim3 trim4 c1_short tp_on ibias vrefp vrefn cmfb_out cmfb_in vdd vss

* INPUT RESISTORS
* 2 x 36.85u/1u: 19 kOhm, with the 1 kOhm source gives Rin = 20 kOhm. Two halves
* in series as drawn, each with its own heads, which add 70 Ohm to one strip's value.
xr1pa vinp r1p vss rppd w=1u l=36.85u b=0
xr1pb r1p v1p vss rppd w=1u l=36.85u b=0
xr1na vinn r1n vss rppd w=1u l=36.85u b=0
xr1nb r1n v1n vss rppd w=1u l=36.85u b=0

* INTEGRATION CAPACITOR
* 4 x 1.6 pF gives C1 = 6.4 pF, plates alternated so both nodes see the same bottom-plate load.
* The 1.6 pF of the v1 damping network in budra_int2 acts across v1 in the band,
* so the two together are the 8 pF that the loop was fitted for.
xc1a v1p v1n cap_cmim w=32.6u l=32.6u
xc1b v1n v1p cap_cmim w=32.6u l=32.6u
xc1c v1p v1n cap_cmim w=32.6u l=32.6u
xc1d v1n v1p cap_cmim w=32.6u l=32.6u

* RESET SWITCH ACROSS C1
* 2u and 4u: sized to discharge C1 well within the 0.5 us reset
xmrsn v1p c1_short v1n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrsp v1p c1_short_b v1n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrin c1_short_b c1_short vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrip c1_short_b c1_short vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TEST TAPS
* 1u switches: the tester load is 10 MOhm, so on-resistance does not matter, and small keeps v1 unloaded
xmtpn1 v1p tp_on atp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtpp1 v1p tp_on_b atp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtpn2 v1n tp_on atn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtpp2 v1n tp_on_b atn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtin tp_on_b tp_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtip tp_on_b tp_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PFA NMOS HALVES
* 10u/1u: moderate inversion at 5 uA, L = 1u for matching and output resistance;
* two 5u fingers a side, drawn as a common centroid between dummies. Narrower fingers
* cost the NMOS tails headroom: 2.5u fingers left them 57 mV at ss_cold, 5u fingers 69 mV
* (trim bench on the schematic, signoff sim at ss_cold).
xmnp v1p v1n snp vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xmnn v1n v1p snn vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
* 28 kOhm between the sources: degeneration linearises Gm and sets the trim slope, with no DC drop.
* Two halves as drawn.
xrdna snp rdn vss rppd w=1u l=53.5u b=0
xrdnb rdn snn vss rppd w=1u l=53.5u b=0

* PFA PMOS HALVES
* 64u/1u in 8u fingers with the body on the source: low Vsg keeps the tails in saturation at ss_cold
xmpp v1p v1n spp spp sg13_lv_pmos w=64u l=1u ng=8 as=12.16p ad=21.76p ps=67.04u pd=133.44u
xmpn v1n v1p spn spn sg13_lv_pmos w=64u l=1u ng=8 as=12.16p ad=21.76p ps=67.04u pd=133.44u
xrdpa spp rdp vss rppd w=1u l=53.5u b=0
xrdpb rdp spn vss rppd w=1u l=53.5u b=0
* 64u/4u tails mirror the trimmed current one to one from xmpd; the area keeps their flicker noise off v1
xmptp spp vpb vdd vdd sg13_lv_pmos w=64u l=4u ng=8 as=12.16p ad=21.76p ps=67.04u pd=133.44u
xmptn spn vpb vdd vdd sg13_lv_pmos w=64u l=4u ng=8 as=12.16p ad=21.76p ps=67.04u pd=133.44u
xmpd vpb vpb vdd vdd sg13_lv_pmos w=64u l=4u ng=8 as=12.16p ad=21.76p ps=67.04u pd=133.44u

* TRIM MIRROR
* 36 units take the 5 uA reference, so a unit is 0.14 uA and I = (21 + code) * 0.14 uA
xmref ibias ibias vss vss sg13_lv_nmos w=36u l=2u ng=36 as=12.2p ad=12.2p ps=96.5u pd=96.5u
xta snp ibias trim0 trim1 trim2 trim3 trim4 vdd vss budra_int1_tail
xtb snn ibias trim0 trim1 trim2 trim3 trim4 vdd vss budra_int1_tail
xtc vpb ibias trim0 trim1 trim2 trim3 trim4 vdd vss budra_int1_tail

* CMFB
* The amplifier's output (cmfb_out) and the sink gates (cmfb_in) are separate pins,
* joined at the top level, so that a testbench can break the common-mode loop.
* sinks take the 10 uA a side of common-mode current from the input and DAC
* 4u/16u: low gm and large area, because their noise current lands on v1 unshaped
xmcsp v1p cmfb_in vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcsn v1n cmfb_in vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* v1p and v1n gates in parallel against the 0.48 V reference; L = 1u for a small offset in v1's common mode
xmca ncm v1p ncs vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcb ncm v1n ncs vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcr cmfb_out vref ncs vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u/1u mirror load of the common-mode amplifier
xmcl1 ncm ncm vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcl2 cmfb_out ncm vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 20 units: 2.8 uA tail, fixed against the trim code
xmct ncs ibias vss vss sg13_lv_nmos w=20u l=2u ng=20 as=6.8p ad=6.8p ps=53.6u pd=53.6u
* dominant pole of the common-mode loop
xccm cmfb_out vss cap_cmim w=15u l=15u
* 0.48 V = VREFN + 0.35 (VREFP - VREFN), low enough to leave the PMOS tails 67 mV at ss_cold
* drawn as 4 and 8 pieces of about 32 um
xrva1 vrefn rva1 vss rppd w=0.5u l=33.6u b=0
xrva2 rva1 rva2 vss rppd w=0.5u l=33.6u b=0
xrva3 rva2 rva3 vss rppd w=0.5u l=33.6u b=0
xrva4 rva3 vref vss rppd w=0.5u l=33.6u b=0
xrvb1 vref rvb1 vss rppd w=0.5u l=31.2u b=0
xrvb2 rvb1 rvb2 vss rppd w=0.5u l=31.2u b=0
xrvb3 rvb2 rvb3 vss rppd w=0.5u l=31.2u b=0
xrvb4 rvb3 rvb4 vss rppd w=0.5u l=31.2u b=0
xrvb5 rvb4 rvb5 vss rppd w=0.5u l=31.2u b=0
xrvb6 rvb5 rvb6 vss rppd w=0.5u l=31.2u b=0
xrvb7 rvb6 rvb7 vss rppd w=0.5u l=31.2u b=0
xrvb8 rvb7 vrefp vss rppd w=0.5u l=31.2u b=0
.ends budra_int1

* one trimmed tail: 21 fixed units plus binary bits, each behind its own drain switch
.subckt budra_int1_tail out gate t0 t1 t2 t3 t4 vdd vss
xm0 n0 gate vss vss sg13_lv_nmos w=21u l=2u ng=21 as=7.14p ad=7.14p ps=56.3u pd=56.3u
xs0 out vdd n0 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 n1 gate vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 out t0 n1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 n2 gate vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xs2 out t1 n2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 n3 gate vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xs3 out t2 n3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 n4 gate vss vss sg13_lv_nmos w=8u l=2u ng=8 as=2.72p ad=2.72p ps=21.4u pd=21.4u
xs4 out t3 n4 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 n5 gate vss vss sg13_lv_nmos w=16u l=2u ng=16 as=5.44p ad=5.44p ps=42.9u pd=42.9u
xs5 out t4 n5 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends budra_int1_tail
