* OLERA late reference testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=100u

* VIN from 0 to vdd in 10 us with enable following it, and VREF only from 40 us
vin vin 0 pwl(0 0 10u {vdd})
ren vin en 10k
vref vrefsrc 0 pwl(0 0 40u 0 41u 1.2)
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = {iload}*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vin) v(vout) i(vin) i(vsense) v(xdut.xcore.ready)
tran 10n 70u

* VOUT and ready before the reference arrives
let early = time lt 40u
let vout_early_mv = 1000*vecmax(v(vout)*early)
let released = (v(xdut.xcore.ready) gt 0.5*v(vin))*(v(vin) gt 1)*early
let ready_early = vecmax(released)

* peak, and the last time outside 1.8 V +- 2 %, counted from the arrival
let late = time ge 40u
let vout_peak_v = vecmax(v(vout)*late)
let outside = (abs(v(vout) - 1.8) gt 0.036)*late
let settle_us = 1e6*(vecmax(time*outside) - 40u)
let settle_us = max(settle_us, 0)
let vout_lowest_v = vecmin(v(vout))

* ground current once settled, which a dead bias leaves at the divider's 10 uA
meas tran vin_current avg i(vin) from=65u to=70u
meas tran load_current avg i(vsense) from=65u to=70u
let ground_ua = 1e6*(-vin_current - load_current)
let vout_drift_mv = vout_early_mv
print ground_ua vout_lowest_v ready_early vout_drift_mv
if ready_early gt 0.5
  echo "ready rose before the reference arrived"
  let vout_early_mv = 999
  * the start-up that follows is then not one from the lockout, so it is not judged either
  let vout_peak_v = 99
  let settle_us = 999
end
if (ground_ua lt 25) or (vout_lowest_v lt -0.3)
  echo "bias dead, or VOUT below -0.3 V"
  let vout_early_mv = 999
  let settle_us = 999
  let vout_peak_v = 99
end
print vout_early_mv vout_peak_v settle_us
.endc
.end
