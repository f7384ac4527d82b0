Budra comparator offset and delay

.param tper=31.25n tfirst=3n vcmi=0.55
.param vd=0 vtog=0
* Tighter trtol, because the default stopped on a too-small timestep at inp during regeneration.
.option method=gear reltol=1e-4 trtol=1

* SUPPLIES AND CLOCK
vsup vdd 0 {vdd}
vlogic vddl 0 {vdd} ; flop on its own supply, so idd_ua is the comparator alone
vclk clk 0 pulse({vdd} 0 {tfirst} 100p 100p {tper/2-100p} {tper})

* INPUT THROUGH THE ADDER IMPEDANCE
* The difference is vd-vtog, then alternates with vd+vtog, changing in mid-precharge.
vinp srcp 0 pulse({vcmi+vd/2-vtog/2} {vcmi+vd/2+vtog/2} {tfirst+0.75*tper} 100p 100p {tper-100p} {2*tper})
vinn srcn 0 pulse({vcmi-vd/2+vtog/2} {vcmi-vd/2-vtog/2} {tfirst+0.75*tper} 100p 100p {tper-100p} {2*tper})
xrp srcp inp 0 rppd w=1u l=77.6u b=0
xrn srcn inn 0 rppd w=1u l=77.6u b=0

* DEVICE UNDER TEST
xdut inp inn clk q qb vdd 0 budra_cmp
xflop qreg qregb clk q vddl vddl 0 sg13g2_dfrbp_1

.save v(q) v(qb) v(clk) v(vdd) v(inp) v(inn) v(srcp) v(srcn) i(vsup)

.control
set noaskquit

* SEARCH LENGTH
* The two ends of +-40 mV, then 8 halvings: the trip point lies within
* +-0.16 mV of the reading, whose rounding (0.09 mV rms) adds less than 0.1 %
* to a sigma of 3 mV or more. The search took 14 steps before, 40 % more
* transients. The model bench runs this deck for its mismatch draws with the same
* search and without the kickback, delay and current readings.
let steps = 10
let timing = 1

* Results live in the constant plot, because each tran opens a new plot.
let offset = 0
let offset_mv = 0
let delay_ns = 0
let kick_cm_mv = 0
let kick_diff_mv = 0
let kick_residual_uv = 0
let idd_ua = 0

* OFFSET SEARCH
* Each trial makes two decisions at a DC input and reads the second one,
* so the kickback on the 20 kOhm sources has reached its periodic state.
let tfirst = 3e-9 ; as in the .param line
let tper = 31.25e-9
let tstop = tfirst + 1.5 * tper - 0.3e-9
let low = -40e-3
let high = 40e-3
let step = 0
while step < steps
  if step = 0
    let trial = low
  end
  if step = 1
    let trial = high
  end
  if step > 1
    let trial = (low + high) / 2
  end
  alterparam vd = $&trial
  reset
  tran 0.2n $&tstop
  let last = length(time) - 1
  if time[last] lt tstop - 1e-12
    echo "error: the transient stopped early"
    quit 1
  end
  let qend = v(q)[last]
  let qbend = v(qb)[last]
  let decision = qend gt qbend
  if step = 0
    if decision
      echo "error: q is high at the low end of the search range"
      quit 1
    end
  end
  if step = 1
    if decision = 0
      echo "error: q is low at the high end of the search range"
      quit 1
    end
  end
  if step > 1
    if decision
      let high = trial
    else
      let low = trial
    end
  end
  let step = step + 1
end
let offset = (low + high) / 2
let offset_mv = offset * 1e3

if timing = 1
* KICKBACK
* Taken from the last trial, which held the input at a DC level near the offset.
let settle = tfirst - 0.5e-9
let common = abs(v(inp) - v(srcp))
let difference = abs(v(inp) - v(inn) - v(srcp) + v(srcn))
meas tran kick_cm max common from=$&settle to=$&tstop
meas tran kick_diff max difference from=$&settle to=$&tstop
let kick_cm_mv = kick_cm * 1e3
let kick_diff_mv = kick_diff * 1e3
let decide = tfirst + tper
let signed = v(inp) - v(inn) - v(srcp) + v(srcn)
meas tran kick_residual find signed at=$&decide
let kick_residual_uv = kick_residual * 1e6

* DELAY
* The input alternates between 1 mV below and 1 mV above the offset,
* so q rises after the second falling clk edge and falls after the third.
alterparam vd = $&offset
alterparam vtog = 1e-3
reset
let tstop = tfirst + 2.5 * tper - 0.3e-9
tran 0.02n $&tstop
let last = length(time) - 1
if time[last] lt tstop - 1e-12
  echo "error: the transient stopped early"
  quit 1
end
let vsupply = v(vdd)[0]
let vhalf = 0.5 * vsupply
let vhigh = 0.9 * vsupply
let vlow = 0.1 * vsupply
let after2 = tfirst + tper - 0.5e-9
let after3 = tfirst + 2 * tper - 0.5e-9
let dqr = -1
let dqbf = -1
let dqf = -1
let dqbr = -1
meas tran dqr trig v(clk) val=$&vhalf fall=2 targ v(q) val=$&vhigh rise=1 td=$&after2
meas tran dqbf trig v(clk) val=$&vhalf fall=2 targ v(qb) val=$&vlow fall=1 td=$&after2
meas tran dqf trig v(clk) val=$&vhalf fall=3 targ v(q) val=$&vlow fall=1 td=$&after3
meas tran dqbr trig v(clk) val=$&vhalf fall=3 targ v(qb) val=$&vhigh rise=1 td=$&after3
if dqr le 0 or dqbf le 0 or dqf le 0 or dqbr le 0
  echo "error: q or qb did not follow a 1 mV input about the offset"
  quit 1
end
let delay_ns = dqr * 1e9
if dqbf * 1e9 gt delay_ns
  let delay_ns = dqbf * 1e9
end
if dqf * 1e9 gt delay_ns
  let delay_ns = dqf * 1e9
end
if dqbr * 1e9 gt delay_ns
  let delay_ns = dqbr * 1e9
end

* SUPPLY CURRENT
let from = tfirst + 0.5 * tper
let to = from + 2 * tper
meas tran isup avg i(vsup) from=$&from to=$&to

* FIGURES
let idd_ua = -isup * 1e6
echo "delay_ns = $&delay_ns"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_residual_uv = $&kick_residual_uv"
echo "idd_ua = $&idd_ua"
end
echo "offset_mv = $&offset_mv"
.endc

.end
