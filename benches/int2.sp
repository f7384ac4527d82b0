Budra second integrator: open-loop gain, loop gains, operating point

* LOADS AND NETWORK
* Adder load, two 25.2 kOhm legs and 50 fF on each output
.subckt adder_load out vadder vss
xleg_a out vadder vss rppd w=1u l=97.85u b=0
xleg_b out vadder vss rppd w=1u l=97.85u b=0
cwire out vss 50f
.ends adder_load

* Integrator with its loop opened between the amplifier's outputs (outp_amp)
* and the network's (outp)
.subckt int2_loop outp_amp outn_amp outp outn ibias legs_on c2_short vrefp vrefn vdd vss v1 vadder
xnetwork v1 v1 sum_p sum_n outp outn reference hold hold_b legs_on c2_short vrefp vrefn vdd vss budra_int2_network
xamplifier sum_p sum_n outp_amp outn_amp outp outn reference hold hold_b ibias vdd vss budra_int2_ota
xload_p outp vadder vss adder_load
xload_n outn vadder vss adder_load
.ends int2_loop

* Tian probes at the outputs, differential and common mode, each once with a
* voltage and once with a current injected
.subckt int2_probes legs_on c2_short vrefp vrefn vdd vss v1 vadder
xdmv dmv_ap dmv_an dmv_bp dmv_bn ibias_dmv legs_on c2_short vrefp vrefn vdd vss v1 vadder int2_loop
vprobe_dmv_p dmv_ap dmv_bp dc 0 ac 1
vprobe_dmv_n dmv_an dmv_bn dc 0 ac 1 180
ibias_dmv vss ibias_dmv {iref}

xdmi dmi_ap dmi_an dmi_bp dmi_bn ibias_dmi legs_on c2_short vrefp vrefn vdd vss v1 vadder int2_loop
vprobe_dmi_p dmi_ap dmi_bp dc 0
vprobe_dmi_n dmi_an dmi_bn dc 0
iinject_dmi_p vss dmi_bp dc 0 ac 1
iinject_dmi_n vss dmi_bn dc 0 ac 1 180
ibias_dmi vss ibias_dmi {iref}

xcmv cmv_ap cmv_an cmv_bp cmv_bn ibias_cmv legs_on c2_short vrefp vrefn vdd vss v1 vadder int2_loop
vprobe_cmv_p cmv_ap cmv_bp dc 0 ac 1
vprobe_cmv_n cmv_an cmv_bn dc 0 ac 1
ibias_cmv vss ibias_cmv {iref}

xcmi cmi_ap cmi_an cmi_bp cmi_bn ibias_cmi legs_on c2_short vrefp vrefn vdd vss v1 vadder int2_loop
vprobe_cmi_p cmi_ap cmi_bp dc 0
vprobe_cmi_n cmi_an cmi_bn dc 0
iinject_cmi_p vss cmi_bp dc 0 ac 1
iinject_cmi_n vss cmi_bn dc 0 ac 1
ibias_cmi vss ibias_cmi {iref}
.ends int2_probes

* SUPPLIES
vdd_dut vdd_dut 0 {vdd}
vdd vdd 0 {vdd}
vadder vadder 0 0.55
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vv1 v1 0 0.48
von on 0 {vdd}
voff off 0 0

* INTEGRATOR IN CONVERSION
vv1p v1p 0 dc 0.48 ac 0.5
vv1n v1n 0 dc 0.48 ac 0.5 180
ibias_dut 0 ibias_dut {iref}
xdut v1p v1n v2p v2n on off ibias_dut vrefp vrefn vdd_dut 0 budra_int2
xload_dut_p v2p vadder 0 adder_load
xload_dut_n v2n vadder 0 adder_load

* INTEGRATOR IN TEST
ibias_test 0 ibias_test {iref}
xtest v1 v1 test_p test_n off on ibias_test vrefp vrefn vdd 0 budra_int2
xload_test_p test_p vadder 0 adder_load
xload_test_n test_n vadder 0 adder_load

* OPEN-LOOP AMPLIFIER
* Inputs at 0.48 V, outputs loaded by the adders and by C2 into Cz and R2
vopen_p open_inp 0 dc 0.48 ac 0.5
vopen_n open_inn 0 dc 0.48 ac 0.5 180
ibias_open 0 ibias_open {iref}
xopen_network v1 v1 open_sum_p open_sum_n open_p open_n open_reference open_hold open_hold_b on off vrefp vrefn vdd 0 budra_int2_network
xopen open_inp open_inn open_p open_n open_p open_n open_reference open_hold open_hold_b ibias_open vdd 0 budra_int2_ota
xload_open_p open_p vadder 0 adder_load
xload_open_n open_n vadder 0 adder_load

* OUTPUT IMPEDANCE
* The integrator in conversion with v1 held, and a differential current into its
* outputs. The adders pull on v2 through their legs, so the model takes this too.
ibias_zout 0 ibias_zout {iref}
xzout v1 v1 zout_p zout_n on off ibias_zout vrefp vrefn vdd 0 budra_int2
xload_zout_p zout_p vadder 0 adder_load
xload_zout_n zout_n vadder 0 adder_load
izout_p 0 zout_p dc 0 ac 0.5
izout_n 0 zout_n dc 0 ac 0.5 180

* LOOP GAINS IN CONVERSION, TEST AND RESET
xconversion on off vrefp vrefn vdd 0 v1 vadder int2_probes
xtestmode off on vrefp vrefn vdd 0 v1 vadder int2_probes
xreset on on vrefp vrefn vdd 0 v1 vadder int2_probes

.control
set num_threads=1
op
let vout_cm = (v(v2p) + v(v2n))/2
let vout_diff = v(v2p) - v(v2n)
let idd_ua = -i(vdd_dut)*1e6
let vout_cm_test = (v(test_p) + v(test_n))/2
let vout_diff_test = v(test_p) - v(test_n)
let vsum_cm_test = (v(xtest.sum_p) + v(xtest.sum_n))/2
echo "vout_cm = $&vout_cm"
echo "vout_diff = $&vout_diff"
echo "idd_ua = $&idd_ua"
echo "vout_cm_test = $&vout_cm_test"
echo "vout_diff_test = $&vout_diff_test"
echo "vsum_cm_test = $&vsum_cm_test"

ac dec 20 1 10g

* the integrator's transfer from v1 to v2 and to its summing nodes, and its
* output impedance, which the model bench fits its second integrator to
let int2_out = v(v2p) - v(v2n)
let int2_sum = v(xdut.sum_p) - v(xdut.sum_n)
let int2_zout = v(zout_p) - v(zout_n)
wrdata int2_transfer.txt real(int2_out) imag(int2_out) real(int2_sum) imag(int2_sum) real(int2_zout) imag(int2_zout)

* open-loop gain from the integrator at 1 Hz, where C2 carries no current
let dut_db = db(v(v2p) - v(v2n))
let dc_gain = -1
meas ac dc_gain find dut_db at=1
echo "dc_gain_db = $&dc_gain"

let open_mag = abs(v(open_p) - v(open_n))
let open_db = db(open_mag)
let open_gain = -1
let gbw = -1
meas ac open_gain find open_db at=1
meas ac gbw when open_mag=1 fall=1
let gbw_mhz = gbw/1e6
echo "open_gain_db = $&open_gain"
echo "gbw_mhz = $&gbw_mhz"

* CONVERSION
let tv = -(v(xconversion.dmv_ap) - v(xconversion.dmv_an))/(v(xconversion.dmv_bp) - v(xconversion.dmv_bn))
let ia = i(v.xconversion.vprobe_dmi_p) - i(v.xconversion.vprobe_dmi_n)
let ti = -ia/(ia + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let t_mag = abs(t)
let t_phase = 180/pi*cph(t)
let f_unity = -1
let phase = -1
meas ac f_unity when t_mag=1 fall=1
meas ac phase find t_phase at=f_unity
let dm_pm = 180 + phase
let dm_ugf_mhz = f_unity/1e6
echo "dm_ugf_mhz = $&dm_ugf_mhz"
echo "dm_pm_deg = $&dm_pm"

let tv = -(v(xconversion.cmv_ap) + v(xconversion.cmv_an))/(v(xconversion.cmv_bp) + v(xconversion.cmv_bn))
let ia = i(v.xconversion.vprobe_cmi_p) + i(v.xconversion.vprobe_cmi_n)
let ti = -ia/(ia + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let t_mag = abs(t)
let t_phase = 180/pi*cph(t)
let f_unity = -1
let phase = -1
meas ac f_unity when t_mag=1 fall=1
meas ac phase find t_phase at=f_unity
let cm_pm = 180 + phase
let cm_ugf_mhz = f_unity/1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm"

* TEST
let tv = -(v(xtestmode.cmv_ap) + v(xtestmode.cmv_an))/(v(xtestmode.cmv_bp) + v(xtestmode.cmv_bn))
let ia = i(v.xtestmode.vprobe_cmi_p) + i(v.xtestmode.vprobe_cmi_n)
let ti = -ia/(ia + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let t_mag = abs(t)
let t_phase = 180/pi*cph(t)
let f_unity = -1
let phase = -1
meas ac f_unity when t_mag=1 fall=1
meas ac phase find t_phase at=f_unity
let cm_pm_test = 180 + phase
let cm_ugf_test_mhz = f_unity/1e6
echo "cm_ugf_test_mhz = $&cm_ugf_test_mhz"
echo "cm_pm_test_deg = $&cm_pm_test"

* RESET
let tv = -(v(xreset.cmv_ap) + v(xreset.cmv_an))/(v(xreset.cmv_bp) + v(xreset.cmv_bn))
let ia = i(v.xreset.vprobe_cmi_p) + i(v.xreset.vprobe_cmi_n)
let ti = -ia/(ia + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let t_mag = abs(t)
let t_phase = 180/pi*cph(t)
let f_unity = -1
let phase = -1
meas ac f_unity when t_mag=1 fall=1
meas ac phase find t_phase at=f_unity
let cm_pm_reset = 180 + phase
let cm_ugf_reset_mhz = f_unity/1e6
echo "cm_ugf_reset_mhz = $&cm_ugf_reset_mhz"
echo "cm_pm_reset_deg = $&cm_pm_reset"
.endc
.end
