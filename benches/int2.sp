Budra second integrator: open-loop gain, loop gains, operating point

* LOADS AND NETWORK
* Adder load, two 23.3 kOhm legs and 50 fF on each output
.subckt adder_load out vadder vss
xleg_a out vadder vss rppd w=0.5u l=45.8u b=0
xleg_b out vadder vss rppd w=0.5u l=45.8u b=0
cwire out vss 50f
.ends adder_load

* Amplifier in its integrator, with the outputs brought out on both sides
* of the loop break (outp_amp from the amplifier, outp to the network).
.subckt int2_loop outp_amp outn_amp outp outn ibias vdd vss v1 vadder
xamplifier sum_p sum_n outp_amp outn_amp outp outn ibias vdd vss budra_int2_ota
xleg_switch_p v1 leg_p vdd vss vdd vss budra_int2_leg_switch
xleg_switch_n v1 leg_n vdd vss vdd vss budra_int2_leg_switch
xr2_p leg_p sum_p vss rppd w=0.5u l=294.6u b=0
xr2_n leg_n sum_n vss rppd w=0.5u l=294.6u b=0
xcz_p sum_p v1 cap_cmim w=20.6u l=20.6u
xcz_n sum_n v1 cap_cmim w=20.6u l=20.6u
xc2_p sum_p outn cap_cmim w=10.27u l=10.27u
xc2_n sum_n outp cap_cmim w=10.27u l=10.27u
xc2_switch_p sum_p outn vss vdd vdd vss budra_int2_switch
xc2_switch_n sum_n outp vss vdd vdd vss budra_int2_switch
xload_p outp vadder vss adder_load
xload_n outn vadder vss adder_load
.ends int2_loop

* SUPPLIES
vdd_dut vdd_dut 0 {vdd}
vdd vdd 0 {vdd}
vadder vadder 0 0.55
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vv1 v1 0 0.5

* INTEGRATOR IN CONVERSION MODE
vv1p v1p 0 dc 0.5 ac 0.5
vv1n v1n 0 dc 0.5 ac 0.5 180
vlegs legs_on 0 {vdd}
vshort c2_short 0 0
ibias_dut 0 ibias_dut {iref}
xdut v1p v1n v2p v2n legs_on c2_short ibias_dut vrefp vrefn vdd_dut 0 budra_int2
xload_dut_p v2p vadder 0 adder_load
xload_dut_n v2n vadder 0 adder_load

* INTEGRATOR IN TEST MODE
vlegs_test legs_test 0 0
vshort_test short_test 0 {vdd}
ibias_test 0 ibias_test {iref}
xtest v1 v1 test_p test_n legs_test short_test ibias_test vrefp vrefn vdd 0 budra_int2
xload_test_p test_p vadder 0 adder_load
xload_test_n test_n vadder 0 adder_load

* OPEN-LOOP AMPLIFIER
* Inputs at 0.5 V, outputs loaded by the adder and by C2 into Cz and R2.
vopen_p open_inp 0 dc 0.5 ac 0.5
vopen_n open_inn 0 dc 0.5 ac 0.5 180
ibias_open 0 ibias_open {iref}
xopen open_inp open_inn open_p open_n open_p open_n ibias_open vdd 0 budra_int2_ota
xload_open_p open_p vadder 0 adder_load
xload_open_n open_n vadder 0 adder_load
xc2_open_p open_p open_sum_p cap_cmim w=10.27u l=10.27u
xc2_open_n open_n open_sum_n cap_cmim w=10.27u l=10.27u
xcz_open_p open_sum_p 0 cap_cmim w=20.6u l=20.6u
xcz_open_n open_sum_n 0 cap_cmim w=20.6u l=20.6u
xr2_open_p open_sum_p v1 0 rppd w=0.5u l=294.6u b=0
xr2_open_n open_sum_n v1 0 rppd w=0.5u l=294.6u b=0

* LOOP GAIN, TIAN PROBES AT THE OUTPUTS
* Differential and common mode, each once with a voltage and once with
* a current injected.
ibias_dmv 0 ibias_dmv {iref}
xdmv dmv_ap dmv_an dmv_bp dmv_bn ibias_dmv vdd 0 v1 vadder int2_loop
vprobe_dmv_p dmv_ap dmv_bp dc 0 ac 1
vprobe_dmv_n dmv_an dmv_bn dc 0 ac 1 180

ibias_dmi 0 ibias_dmi {iref}
xdmi dmi_ap dmi_an dmi_bp dmi_bn ibias_dmi vdd 0 v1 vadder int2_loop
vprobe_dmi_p dmi_ap dmi_bp dc 0
vprobe_dmi_n dmi_an dmi_bn dc 0
iinject_dmi_p 0 dmi_bp dc 0 ac 1
iinject_dmi_n 0 dmi_bn dc 0 ac 1 180

ibias_cmv 0 ibias_cmv {iref}
xcmv cmv_ap cmv_an cmv_bp cmv_bn ibias_cmv vdd 0 v1 vadder int2_loop
vprobe_cmv_p cmv_ap cmv_bp dc 0 ac 1
vprobe_cmv_n cmv_an cmv_bn dc 0 ac 1

ibias_cmi 0 ibias_cmi {iref}
xcmi cmi_ap cmi_an cmi_bp cmi_bn ibias_cmi vdd 0 v1 vadder int2_loop
vprobe_cmi_p cmi_ap cmi_bp dc 0
vprobe_cmi_n cmi_an cmi_bn dc 0
iinject_cmi_p 0 cmi_bp dc 0 ac 1
iinject_cmi_n 0 cmi_bn dc 0 ac 1

.control
set num_threads=1
op
let vout_cm = (v(v2p) + v(v2n))/2
let vout_diff = v(v2p) - v(v2n)
let idd_ua = -i(vdd_dut)*1e6
let vout_cm_test = (v(test_p) + v(test_n))/2
let vout_diff_test = v(test_p) - v(test_n)
echo "vout_cm = $&vout_cm"
echo "vout_diff = $&vout_diff"
echo "idd_ua = $&idd_ua"
echo "vout_cm_test = $&vout_cm_test"
echo "vout_diff_test = $&vout_diff_test"

ac dec 20 1 10g

* open-loop gain from the integrator at 1 Hz, where C2 carries no current
let dut_db = db(v(v2p) - v(v2n))
let dc_gain = 0
meas ac dc_gain find dut_db at=1
echo "dc_gain_db = $&dc_gain"

let open_mag = abs(v(open_p) - v(open_n))
let open_db = db(open_mag)
let open_gain = 0
let gbw = 0
meas ac open_gain find open_db at=1
meas ac gbw when open_mag=1 fall=1
let gbw_mhz = gbw/1e6
echo "open_gain_db = $&open_gain"
echo "gbw_mhz = $&gbw_mhz"

let tv_dm = -(v(dmv_ap) - v(dmv_an))/(v(dmv_bp) - v(dmv_bn))
let ia_dm = i(vprobe_dmi_p) - i(vprobe_dmi_n)
let ti_dm = -ia_dm/(ia_dm + 2)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let t_dm_mag = abs(t_dm)
let t_dm_phase = 180/pi*cph(t_dm)
let f_dm = 0
let phase_dm = 0
meas ac f_dm when t_dm_mag=1 fall=1
meas ac phase_dm find t_dm_phase at=f_dm
let dm_pm = 180 + phase_dm
let dm_ugf_mhz = f_dm/1e6
echo "dm_ugf_mhz = $&dm_ugf_mhz"
echo "dm_pm_deg = $&dm_pm"

let tv_cm = -(v(cmv_ap) + v(cmv_an))/(v(cmv_bp) + v(cmv_bn))
let ia_cm = i(vprobe_cmi_p) + i(vprobe_cmi_n)
let ti_cm = -ia_cm/(ia_cm + 2)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let t_cm_mag = abs(t_cm)
let t_cm_phase = 180/pi*cph(t_cm)
let f_cm = 0
let phase_cm = 0
meas ac f_cm when t_cm_mag=1 fall=1
meas ac phase_cm find t_cm_phase at=f_cm
let cm_pm = 180 + phase_cm
let cm_ugf_mhz = f_cm/1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
