* OLERA bias start-up, on the drawn core (bias, soft-start and OTA) in the regulator's loads

.include ../cells/core.spice
.include ../cells/pass.spice
.include ../cells/comp.spice
.include ../cells/divider.spice
.param vdd=3.3
.csparam vdd_v={vdd}

* supply ramp and inputs
vin vin 0 {vdd}
xenable vin en 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vreference reference 0 1.2
xreference reference vref 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

xcore vin 0 en vref vfb gate hold core

* the core's loads as in the regulator, at 0.1 mA
xpass vin gate vout pass
xcomp gate vout 0 comp
xdiv vout vfb 0 0 vin divider
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
rload vout 0 18k

* Start the reference in the operating point. On the ramp VIN starts at 0 V, so the hint has no effect there.
.nodeset v(xcore.xbias.ngate)=0.75 v(xcore.pgate)={vdd-1.15}

* Gear integration, as in benches/core_start.sp.
.option method=gear

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
* The bias current is the beta multiplier's: its PTAT drop across the resistor string R1 (rtop to VSS)
* over R1's fixed value, so its share of the live value is that of v(rtop). A net of the drawn core.
save v(xcore.xbias.rtop)

* forced-live drop across R1
op
let live = v(xcore.xbias.rtop)
set live_v = "$&live"
* a shell variable, since each analysis opens a plot of its own
set start_us = 999

* ramp only a bias that runs
if live < 20m
  echo bias not running at VIN = vdd, drop across R1 $live_v V
else
  * Ramp VIN from 0 to vdd in 10 us. A PWL in the netlist would hold VIN at 0 V in ngspice's
  * transient fallback of the operating point above, which then read a dead bias (typical,
  * -40 C, and fast, -40 C, on the extracted core).
  let ramp = vector(4)
  let ramp[1] = 0
  let ramp[2] = 10u
  let ramp[3] = vdd_v
  alter @vin[pwl] = ramp
  tran 20n 25u 0 20n
  let reached = v(xcore.xbias.rtop) ge (0.9 * $live_v)
  let first = vecmin(time + (1 - reached))
  if first < 25u
    let first_us = first * 1e6
    set start_us = "$&first_us"
  end
end
echo "start_us = $start_us"
.endc

.end
