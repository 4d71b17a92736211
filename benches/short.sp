* OLERA output short testbench
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
.param iload=1m
.csparam vset={1.8-0.6*sel}
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*sel}

vin vin 0 {vdd}
ren vin en 10k

* reference through its source resistance
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k
xdut vin 0 en vref vout selpin olera

* load: 200 pF MIM and a sink that collapses near 0 V
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = {iload}*tanh(max(v(vl),0)/0.2)

* short of 1 Ohm from 10 to 30.2 us
* The conductance itself ramps from 0 to 1 S in 100 ns at both ends, so that the short has real
* edges and is fully on from 10.1 to 30.1 us.
vshort short 0 pwl(0 0 10u 0 10.1u 1 30.1u 1 30.2u 0)
bshort vout 0 i = v(vout)*v(short)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) v(vref) v(xdut.xcore.REFSS) i(vin) i(vsense)
tran 20n 60u

* start from failing values, since a failed meas keeps the value before it
let vout_before = 0
let refss_before = 0
let vref_before = 1
let vin_current = 0
let load_current = 0
let short_current = -9.999
let short_peak = -9.999
let short_vout = 9.999
let release_peak = 99

* regulation and a live bias before the short
meas tran vout_before avg v(vout) from=8u to=10u
meas tran refss_before avg v(xdut.xcore.REFSS) from=8u to=10u
meas tran vref_before avg v(vref) from=8u to=10u
meas tran vin_current avg i(vin) from=8u to=10u
meas tran load_current avg i(vsense) from=8u to=10u
let refss_error_mv = 1e3*(refss_before - vref_before)
let ground_current_ua = 1e6*(-vin_current - load_current)

* VIN current while shorted
* VIN current is the pass current plus the ground current of a few tens of uA, which only
* raises the figure.
meas tran short_current min i(vin) from=11.1u to=30.1u
meas tran short_peak min i(vin) from=10u to=30.2u
meas tran short_vout avg v(vout) from=25.1u to=30.1u
let pass_current_ma = -1e3*short_current
let pass_peak_ma = -1e3*short_peak
let vout_short_mv = 1e3*short_vout

* peak and settling from the start of the release
* A VOUT that never settles reads the 29.9 us to the end of the run.
meas tran release_peak max v(vout) from=30.1u to=60u
let release_peak_v = release_peak
let after = time ge 30.1u
let outside = (abs(v(vout) - vset) gt 0.02*vset)*after
let settle_us = max(1e6*vecmax(time*outside) - 30.1, 0)

* report failing figures unless the regulator had settled before the short
* A meas window past the end of a run that stopped early reads 0 rather than failing, so the
* run's last time point is checked too.
let run_end_us = 1e6*vecmax(time)
print vout_before refss_error_mv ground_current_ua run_end_us
if (abs(vout_before - vset) gt 0.02*vset) or (abs(refss_error_mv) gt 1) or (ground_current_ua lt alive_ua) or (run_end_us lt 59.9)
  echo "regulator not settled before the short, or the run ended early"
  let pass_current_ma = 9999
  let pass_peak_ma = 9999
  let vout_short_mv = 9999
  let release_peak_v = 99
  let settle_us = 999
end
print pass_current_ma pass_peak_ma vout_short_mv release_peak_v settle_us
.endc
.end
