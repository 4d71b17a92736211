* OLERA undervoltage staircase testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=1m

* VIN falls from vdd to 1.98 V at 10 us, then steps down by 20 mV in 1 us every 16 us to 1.86 V
vin vin 0 pwl(0 {vdd} 10u {vdd} 12u 1.98 27u 1.98 28u 1.96 43u 1.96 44u 1.94 59u 1.94
+ 60u 1.92 75u 1.92 76u 1.90 91u 1.90 92u 1.88 107u 1.88 108u 1.86)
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
save v(vin) v(vout) i(vin) v(vref) v(xdut.xcore.ready) v(xdut.xcore.REFSS)
tran 20n 123u

* bias alive and in regulation before VIN falls
let before = (time ge 8u)*(time le 10u)
let supply = -i(vin)
let ground_ua = 1e6*vecmin((supply - load_a*tanh(v(vout)/0.2)) + 1*(1 - before))
let vout_before = vecmin(v(vout) + 99*(1 - before))

* changes of ready from the start of the fall
let high = v(xdut.xcore.ready) gt 0.5*v(vin)
let points = length(high)
let falling = time ge 10u
let step = abs(high[1,points-1] - high[0,points-2])
let ready_changes = mean(step*falling[1,points-1])*(points-1)

* Count a soft-start reset only while ready is high. A lockout resets Css as well, and that
* reset is already counted as the fall of ready.
let charged = v(xdut.xcore.REFSS) gt 0.5*v(vref)
let reset = (charged[0,points-2] - charged[1,points-1]) gt 0.5
let resets = mean(reset*high[0,points-2]*falling[1,points-1])*(points-1)
let ready_changes = ready_changes + resets

* lowest VIN at which ready fell, for the record
let dropped = (high[0,points-2] - high[1,points-1]) gt 0.5
let vin_later = v(vin)[1,points-1]
let ready_fall_v = vecmin(vin_later*dropped + 99*(1 - dropped))

let vref_lowest_v = vecmin(v(vref) + 99*(1 - falling))
let vout_swing_mv = 1000*(vecmax(v(vout)*(time gt 60u)) - vecmin(v(vout) + 99*(time le 60u)))
print ground_ua vout_before ready_fall_v vref_lowest_v vout_swing_mv resets
if (ground_ua lt 25) or (abs(vout_before - 1.8) gt 0.036)
  echo "bias dead or VOUT out of regulation before VIN falls"
  let ready_changes = 999
end
print ready_changes
.endc
.end
