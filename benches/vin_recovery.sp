* OLERA dropout-recovery testbench
.include ../cells/olera.spice
.param vdd=3.6
.param iload=5m
.param vhigh=2.05
.param vlow=1.9
.param tfall=200u
.param tstep=400u

* first run: VIN falls slowly until the lockout releases the gate
* second run: VIN falls to just above the falling threshold, then steps to vdd in 10 us
vin vin 0 pwl(0 {vhigh} 30u {vhigh} {30u+tfall} {vlow} {tstep} {vlow} {tstep+10u} {vdd})
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)

.csparam load_a={iload}

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vin) v(vout) i(vin) v(xdut.GATE) v(xdut.xcore.ready)
tran 50n 230u

* bias alive and in regulation before VIN falls
let early = (time ge 25u)*(time le 30u)
let ground = -i(vin) - load_a*tanh(v(vout)/0.2)
let ground_ua = 1e6*vecmin(ground + 1*(1 - early))
let vout_start_v = vecmin(v(vout) + 99*(1 - early))

* lowest VIN, gate and VOUT while ready is still high
let high = (v(xdut.xcore.ready) gt 0.5*v(vin))*(time ge 30u)
let fall_v = vecmin(v(vin) + 99*(1 - high))
let gate_at_fall_v = vecmin(v(xdut.GATE) + 99*(1 - high))
let vout_at_fall_v = vecmin(v(vout) + 99*(1 - high))

* in dropout VOUT is more than 2 % low and the gate near the OTA's floor of 0.01 to 0.08 V (uvlo)
let dropout_reached = (vout_at_fall_v lt 1.764)*(gate_at_fall_v lt 0.15)
print ground_ua vout_start_v fall_v gate_at_fall_v vout_at_fall_v
if (ground_ua lt 25) or (abs(vout_start_v - 1.8) gt 0.036)
  echo "bias dead or VOUT out of regulation at the start"
  let dropout_reached = -1
end
print dropout_reached
let reached = dropout_reached
if reached gt 0.5
  * park 3 mV above the falling threshold, reached from above inside the hysteresis band
  let start = fall_v + 0.003
  alterparam vlow = $&start
  alterparam tfall = 30u
  alterparam tstep = 90u
  reset
  tran 10n 140u

  * ready high and gate at its floor just before the step
  let before = (time ge 88u)*(time le 90u)
  let ready_before_v = vecmin(v(xdut.xcore.ready) + 99*(1 - before))
  let gate_before_v = vecmax(v(xdut.GATE)*before)
  let vout_before_v = vecmax(v(vout)*before)
  let vin_before_v = vecmax(v(vin)*before)
  let after = time ge 90u
  let outside = (abs(v(vout) - 1.8) gt 0.036)*after
  let settle_us = max(1e6*(vecmax(time*outside) - 90u), 0)
  let vout_peak_v = vecmax(v(vout)*after)
  let vout_lowest_v = vecmin(v(vout))
  print vin_before_v ready_before_v gate_before_v vout_before_v vout_lowest_v
  if (ready_before_v lt 0.5*vin_before_v) or (gate_before_v gt 0.15) or (vout_before_v gt 1.764) or (vout_lowest_v lt -0.3)
    echo "not in dropout with ready high before the step, or VOUT below -0.3 V"
    let settle_us = 999
    let vout_peak_v = 99
  end
  print settle_us vout_peak_v
else
  echo "dropout with ready high is out of reach: the lockout releases the gate first"
end
.endc
.end
