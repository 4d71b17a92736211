* OLERA VIN step testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=5m
.param edge=1u

* VIN moves from vdd to 2.4 V, then steps to 3.6 V at 30 us and back at 60 us in edges of length edge.
* The edge ends are summed in microseconds, so that 1 us edges give exactly the points of 31u and
* 61u. Summed in seconds they came out one bit early, which moved the time steps of the row's runs.
vin vin 0 pwl(0 {vdd} 5u 2.4 30u 2.4 {(30 + edge/1u)*1u} 3.6 60u 3.6 {(60 + edge/1u)*1u} 2.4 90u 2.4)
ren vin en 10k
vref vrefsrc 0 1.2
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
save v(vout) v(vin) v(xdut.GATE) v(xdut.xcore.REFSS) v(xdut.xcore.ready) v(vref) i(vin) i(vsense)
tran 5n 90u

* settled levels before each edge and at the end
meas tran low_v avg v(vout) from=28u to=30u
meas tran high_v avg v(vout) from=58u to=60u
meas tran final_v avg v(vout) from=88u to=90u
meas tran refss_settled avg v(xdut.xcore.REFSS) from=28u to=30u
meas tran vref_settled avg v(vref) from=28u to=30u
meas tran vin_current avg i(vin) from=28u to=30u
meas tran load_current avg i(vsense) from=28u to=30u
let refss_error_mv = 1e3*(refss_settled - vref_settled)
let ground_current_ua = 1e6*(-vin_current - load_current)

* extremes after each edge
meas tran rise_min min v(vout) from=30u to=60u
meas tran rise_max max v(vout) from=30u to=60u
meas tran fall_min min v(vout) from=60u to=90u
meas tran fall_max max v(vout) from=60u to=90u
let undershoot_mv = 1000*max(max(low_v, high_v) - rise_min, max(high_v, final_v) - fall_min)
let overshoot_mv = 1000*max(rise_max - min(low_v, high_v), fall_max - min(high_v, final_v))
let excursion_mv = max(undershoot_mv, overshoot_mv)

* changes of ready from the first edge, for the record
let high = v(xdut.xcore.ready) gt 0.5*v(vin)
let points = length(high)
let stepping = time ge 30u
let ready_changes = mean(abs(high[1,points-1] - high[0,points-2])*stepping[1,points-1])*(points-1)

print low_v high_v final_v refss_error_mv ground_current_ua undershoot_mv overshoot_mv ready_changes
if (abs(low_v - 1.8) gt 0.036) or (abs(refss_error_mv) gt 1) or (ground_current_ua lt 25)
  echo "regulator not settled before the step: VOUT, REFSS or ground current"
  let excursion_mv = 9999
end
print excursion_mv
.endc
.end
