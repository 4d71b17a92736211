* OLERA core start-up: the drawn core (bias, soft-start, OTA) on a VIN ramp

.include ../cells/core.spice
.include ../cells/pass.spice
.include ../cells/comp.spice
.include ../cells/divider.spice
.param vdd=3.3
.csparam vdd_v={vdd}

* supply at vdd for the operating point; the control block turns it into the ramp
vin vin 0 {vdd}
* the core's own supply current, at its VIN port
vsense vin vcore 0
xenable vin en 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vreference reference 0 1.2
xreference reference vref 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

xcore vcore 0 en vref vfb gate hold core

* the core's loads as in the regulator, at 0.1 mA
xpass vin gate vout pass
xcomp gate vout 0 comp
xdiv vout vfb 0 0 vin divider
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
rload vout 0 18k

* Start the reference in the operating point. On the ramp VIN starts at 0 V, so the hint has no effect there.
.nodeset v(xcore.xbias.ngate)=0.75 v(xcore.pgate)={vdd-1.15}

* Gear integration, since the trapezoidal rule rings on the sensed branch current.
.option method=gear

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save vsense#branch v(vout)

* forced-live supply current of the core
op
let live = vsense#branch
set live_ua = "$&live"
let live_vout = v(vout)
set live_vout_v = "$&live_vout"
echo "live core current $live_ua A, VOUT $live_vout_v V"
* a shell variable, since each analysis opens a plot of its own
set start_us = 999
set held_us = 999
set raw_us = 999

* ramp only a core that runs
if (live < 10u) or (live_vout < 1.7)
  echo core not running at VIN = vdd
else
  * Ramp VIN from 0 to vdd in 10 us. A PWL in the netlist would hold VIN at 0 V in ngspice's
  * transient fallback of the operating point above.
  let ramp = vector(4)
  let ramp[1] = 0
  let ramp[2] = 10u
  let ramp[3] = vdd_v
  alter @vin[pwl] = ramp
  tran 20n 30u 0 20n

  * raw_us and held_us are printed for the record only: the first time the raw current reaches
  * 90 %, and the last time below it. The OTA's share follows REFSS, so it waits for the
  * soft-start, and the raw current dips below 90 % once more as VOUT lands at 1.8 V and the
  * gate steps up, so held_us can lie well after start_us.
  let reached = vsense#branch ge (0.9 * $live_ua)
  let raw = vecmin(time + (1 - reached))
  if raw < 30u
    let raw_first = raw * 1e6
    set raw_us = "$&raw_first"
  end
  let after = reached[length(reached)-1]
  if after > 0.5
    let below = vecmax(time * (1 - reached))
    let held = below * 1e6
    set held_us = "$&held"
  end

  * Judge the current averaged over 100 ns, from its integral on the 20 ns grid of linearize.
  * The raw current can cross 90 % in a spike of a few ns while ready rises (xmh charges the
  * gate and the Miller branch from VIN), so spikes much shorter than 100 ns are ignored.
  * The time is that of the window's middle.
  let charge = integ(vsense#branch)
  linearize charge
  let points = length(charge)
  let average = (charge[5,points-1] - charge[0,points-6]) / 100n
  let middle = time[5,points-1] - 50n
  let averaged = average ge (0.9 * $live_ua)
  let first = vecmin(middle + (1 - averaged))
  if first < 30u
    let first_us = first * 1e6
    set start_us = "$&first_us"
  end
end
echo "start_us = $start_us"
echo "raw_us = $raw_us"
echo "held_us = $held_us"
.endc

.end
