Budra logic: code register and mode decode, transistor level
* CLOCK AND SUPPLY
vdd vdd 0 {vdd}
vclk clock 0 pulse(0 {vdd} 15.575n 100p 100p 15.525n 31.25n)
rclk clock clk 50
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
* v1 held at the PFA's common mode, each side through its own source for the DAC current
vv1p v1p 0 0.48
vv1n v1n 0 0.48

* STIMULUS
* Comparator outputs and test change at the falling clock edge.
vhi above_hi 0 pwl(0 0 31.25n 0 31.35n {vdd} 62.5n {vdd} 62.6n 0 125n 0 125.1n {vdd} 156.25n {vdd} 156.35n 0
+ 187.5n 0 187.6n {vdd} 250n {vdd} 250.1n 0 281.25n 0 281.35n {vdd} 312.5n {vdd} 312.6n 0 375n 0 375.1n {vdd})
vlo above_lo 0 pwl(0 0 31.25n 0 31.35n {vdd} 93.75n {vdd} 93.85n 0 125n 0 125.1n {vdd} 156.25n {vdd} 156.35n 0
+ 218.75n 0 218.85n {vdd} 250n {vdd} 250.1n 0 281.25n 0 281.35n {vdd} 312.5n {vdd} 312.6n 0 343.75n 0 343.85n {vdd})
vtest test 0 pwl(0 0 218.75n 0 218.85n {vdd} 281.25n {vdd} 281.35n 0)
* The second reset pulse falls between two clock edges to show it is asynchronous.
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd} 305n {vdd} 305.1n 0 315n 0 315.1n {vdd})

* DEVICE UNDER TEST
xdut clk rst_n test above_hi above_lo code_p code_n
+ element_p1 element_p2 element_n1 element_n2 c1_short c2_short legs_on tp_on vdd 0 budra_logic

* LOADS
* The element drives switch the DAC's elements and its direct path, and the code
* nets only leave the macro, each with the top level's wire estimate. 20 fF
* stands in for the mode switches and their wires.
xdac v1p v1n element_p1 element_p2 element_n1 element_n2 ddp1 ddp2 ddn1 ddn2 vrefp vrefn vdd 0 budra_dac
cp code_p 0 20f
cn code_n 0 20f
cep1 element_p1 0 20f
cep2 element_p2 0 20f
cen1 element_n1 0 20f
cen2 element_n2 0 20f
cdp1 ddp1 0 10f
cdp2 ddp2 0 10f
cdn1 ddn1 0 10f
cdn2 ddn2 0 10f
cclk clk 0 30f
c1 c1_short 0 20f
c2 c2_short 0 20f
cl legs_on 0 20f
ct tp_on 0 20f

.option method=gear reltol=1e-4
.save i(vv1p) i(vv1n) v(vdd) v(clk) v(code_p) v(code_n)
+ v(element_p1) v(element_p2) v(element_n1) v(element_n2) v(c1_short) v(c2_short) v(legs_on) v(tp_on)

.control
* EXPECTED STATE
* Every check is 2 ns after a rising clock edge, apart from the two taken in
* reset. Made before the run, so the lists stay visible after linearize.
compose tcheck values 10n 48.875n 80.125n 111.375n 142.625n 173.875n 205.125n 236.375n 267.625n 298.875n
+ 312n 330.125n 361.375n 392.625n
compose after_edge values 0 1 1 1 1 1 1 1 1 1 0 1 1 1
compose want_code_p values 0 1 0 0 1 0 1 0 0 1 0 0 0 1
compose want_code_n values 0 0 0 1 0 1 0 0 0 0 0 1 0 0
* Code 0 takes the elements' two states in turn, the second state at the first
* code 0 after reset, and the first state throughout test.
compose want_element_p1 values 0 1 1 0 1 0 1 0 0 1 0 0 1 1
compose want_element_p2 values 1 1 0 0 1 0 1 1 1 1 1 0 0 1
compose want_element_n1 values 0 0 1 1 0 1 0 0 0 0 0 1 1 0
compose want_element_n2 values 1 0 0 1 0 1 0 1 1 0 1 1 0 0
compose want_test values 0 0 0 0 0 0 0 1 1 0 0 0 0 0
compose want_rst values 0 1 1 1 1 1 1 1 1 1 0 1 1 1
let want_c1_short = want_rst eq 0
let want_c2_short = (want_rst eq 0) | (want_test eq 1)
let want_legs_on = want_test eq 0
let want_tp_on = want_test eq 1

* A 10 ps step stopped at a clock edge with 'timestep too small', so 50 ps is used.
tran 50p 405n

* CLOCK TO SWITCH DRIVE
* Every element drive is timed from the rising clock edge before each check at
* which it changed. The two checks in reset follow no clock edge.
let half = v(vdd)[0] / 2
let switch_drive = 0
let timed = 0
let failed = 0
let k = 1
while k < length(tcheck)
  if after_edge[k] = 1
    let search_from = tcheck[k] - 2.5n
    let search_ns = search_from * 1e9
    foreach out element_p1 element_p2 element_n1 element_n2
      let wanted = want_$out
      if wanted[k] ne wanted[k - 1]
        let delay = -1
        meas tran delay trig v(clk) val=$&half td=$&search_from rise=1 targ v($out) val=$&half td=$&search_from cross=1
        if (delay <= 0) | (delay > 2n)
          let failed = failed + 1
          echo "switch drive: no $out crossing within 2 ns of the edge after $&search_ns ns"
        else
          let timed = timed + 1
          if delay > switch_drive
            let switch_drive = delay
          end
        end
      end
    end
  end
  let k = k + 1
end
let switch_drive_ns = switch_drive * 1e9
echo "switch drive timed on $&timed edges, $&failed failed"
if (failed = 0) & (timed > 0)
  echo "switch_drive_ns = $&switch_drive_ns"
end

linearize i(vv1p) i(vv1n) v(clk) v(vdd) v(code_p) v(code_n)
+ v(element_p1) v(element_p2) v(element_n1) v(element_n2) v(c1_short) v(c2_short) v(legs_on) v(tp_on)

* CLOCK TO DAC CURRENT
* The loop sees the charge that the DAC delivers, so each code step is timed at
* the centroid of its differential current step: the rising clock edge plus the
* integral of the share of the step still to come. The window is 8 ns because
* the reset pulse at 305 ns clears a code that was set 8.1 ns before it.
let half = v(vdd)[0] / 2
let idac = i(vv1p) - i(vv1n)
let step = time[1] - time[0]
let window = 8n
let span = floor(window / step + 0.5)
let clock_to_dac = 0
let current_timed = 0
let current_failed = 0
let k = 1
while k < length(tcheck)
  let code_now = want_code_p[k] - want_code_n[k]
  let code_before = want_code_p[k - 1] - want_code_n[k - 1]
  if (after_edge[k] = 1) & (code_now ne code_before)
    let search_from = tcheck[k] - 2.5n
    let edge = -1
    meas tran edge when v(clk)=$&half rise=1 td=$&search_from
    let per_level = 0
    if edge > 0
      let first = floor(edge / step)
      let last = first + span
      let swing = idac[last] - idac[first]
      let per_level = abs(swing) / abs(code_now - code_before)
    end
    if per_level < 10u
      let current_failed = current_failed + 1
      echo "clock to DAC: no current step at the edge before check $&k"
    else
      let remaining = (idac[last] - idac[first,last]) / swing
      let centroid = step * (mean(remaining) * length(remaining) - 0.5) - (edge - first * step)
      let current_timed = current_timed + 1
      if centroid > clock_to_dac
        let clock_to_dac = centroid
      end
    end
  end
  let k = k + 1
end
let clock_to_dac_ns = clock_to_dac * 1e9
echo "clock to DAC current timed on $&current_timed code steps, $&current_failed failed"
if (current_failed = 0) & (current_timed > 0)
  echo "clock_to_dac_ns = $&clock_to_dac_ns"
end

* COMPARE
let errors = 0
let k = 0
while k < length(tcheck)
  let when_ns = tcheck[k] * 1e9
  let index = floor(tcheck[k] / step + 0.5)
  let supply = v(vdd)[index]
  foreach out code_p code_n element_p1 element_p2 element_n1 element_n2 c1_short c2_short legs_on tp_on
    let level = v($out)[index]
    let wanted = want_$out
    let want = wanted[k]
    if (want = 1) & (level < 0.9 * supply)
      let errors = errors + 1
      echo "miss: $out low at $&when_ns ns"
    end
    if (want = 0) & (level > 0.1 * supply)
      let errors = errors + 1
      echo "miss: $out high at $&when_ns ns"
    end
  end
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
