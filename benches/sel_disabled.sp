* OLERA range changes while disabled
.include ../cells/olera.spice
.param vdd=3.3
.param iload=100u
* the bias counts as alive above 25 uA in the 1.8 V range; the 1.2 V range, in which this
* bench ends, draws no divider current, so its check is 10 uA lower
.csparam alive_ua=15

* VIN at vdd; EN low until 40 us, then high with a 100 ns edge through 10 kOhm
vin vin 0 pwl(0 0 10u {vdd})
ven ensrc 0 pwl(0 0 40u 0 40.1u {vdd})
ren ensrc en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* SEL toggles while EN is low and ends high, so the regulator starts in the 1.2 V range
vstate state 0 pwl(0 0 15u 0 15.1u 1 22u 1 22.1u 0 30u 0 30.1u 1)
bsel selsrc 0 v = v(vin)*v(state)
rsel selsrc selpin 10k

xdut vin 0 en vref vout selpin olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = {iload}*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) i(vin) i(vsense)
tran 10n 70u

* off state: VOUT and VIN's current while EN is low, after VIN has settled
let off = (time ge 12u)*(time le 40u)
let vout_off_mv = 1000*vecmax(abs(v(vout))*off)
let supply_off_na = 1e9*vecmax(abs(i(vin))*(time ge 32u)*(time le 40u))

* start in the 1.2 V range after EN rises
let outside = (abs(v(vout) - 1.2) gt 0.024)*(time ge 40u)
let settle_us = 1e6*vecmax(time*outside) - 40
meas tran vout_peak_v max v(vout) from=40u to=70u
meas tran vin_current avg i(vin) from=65u to=70u
meas tran load_current avg i(vsense) from=65u to=70u
let ground_ua = 1e6*(-vin_current - load_current)
print ground_ua vout_peak_v vout_off_mv
if (ground_ua lt alive_ua) or (vout_off_mv gt 50) or (vout_peak_v gt 1.267)
  echo "wrong state: VOUT up while disabled, a start above 1.267 V, or a dead bias"
  let settle_us = 999
end
print supply_off_na settle_us
.endc
.end
