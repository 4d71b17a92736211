* OLERA range-change testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=100u

vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* SEL rises at 30 us (1.8 to 1.2 V) and falls at 70 us, 100 ns edges through 10 kOhm
vsel selsrc 0 pwl(0 0 30u 0 30.1u {vdd} 70u {vdd} 70.1u 0)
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
tran 5n 110u

* settled levels before each change and at the end
meas tran high_before_v avg v(vout) from=25u to=30u
meas tran low_settled_v avg v(vout) from=65u to=70u
meas tran high_after_v avg v(vout) from=105u to=110u
meas tran vin_current avg i(vin) from=25u to=30u
meas tran load_current avg i(vsense) from=25u to=30u
let ground_ua = 1e6*(-vin_current - load_current)

* extremes after each change
meas tran fall_lowest_v min v(vout) from=30u to=70u
meas tran vout_peak_v max v(vout) from=30u to=110u
meas tran rise_lowest_v min v(vout) from=70u to=110u
let vout_low_v = min(fall_lowest_v, rise_lowest_v)

* last time outside 2 % of each new setting, so a VOUT that never settles reads 40 us
let down = (time gt 30u)*(time le 70u)
let up = time gt 70u
let fall_outside = (abs(v(vout) - 1.2) gt 0.024)*down
let rise_outside = (abs(v(vout) - 1.8) gt 0.036)*up
let fall_settle_us = 1e6*vecmax(time*fall_outside) - 30
let rise_settle_us = 1e6*vecmax(time*rise_outside) - 70
let settle_us = max(max(fall_settle_us, rise_settle_us), 0)
print high_before_v low_settled_v high_after_v ground_ua fall_settle_us rise_settle_us

* report failing figures unless the regulator ran in the 1.8 V range before the change
if (ground_ua lt 25) or (abs(high_before_v - 1.8) gt 0.036)
  echo "regulator not settled in the 1.8 V range before the change: VOUT or ground current"
  let vout_low_v = 0
  let vout_peak_v = 99
  let settle_us = 999
end
print vout_low_v vout_peak_v settle_us
.endc
.end
