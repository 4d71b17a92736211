* OLERA undervoltage park testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=1m
.param park=1.9

* VIN falls from vdd at 10 us and is held at park from 12 us
vin vin 0 pwl(0 {vdd} 10u {vdd} 12u {park})
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)

.csparam load_a={iload}

.control
set num_threads=1
save v(vin) v(vout) i(vin) v(vref) v(xdut.xcore.ready)
tran 20n 90u

* bias alive and in regulation before VIN falls
let before = (time ge 8u)*(time le 10u)
let supply = -i(vin)
let ground_ua = 1e6*vecmin((supply - load_a*tanh(v(vout)/0.2)) + 1*(1 - before))
let vout_before = vecmin(v(vout) + 99*(1 - before))

* ready changes once VIN has settled at park
let high = v(xdut.xcore.ready) gt 0.5*v(vin)
let points = length(high)
let parked = time gt 12.5u
let step = abs(high[1,points-1] - high[0,points-2])
let ready_changes = mean(step*parked[1,points-1])*(points-1)
let vref_lowest_v = vecmin(v(vref) + 99*(1 - parked))
let vout_swing_mv = 1000*(vecmax(v(vout)*(time gt 60u)) - vecmin(v(vout) + 99*(time le 60u)))
print ground_ua vout_before vref_lowest_v vout_swing_mv
if (ground_ua lt 25) or (abs(vout_before - 1.8) gt 0.036)
  echo "bias dead or VOUT out of regulation before VIN falls"
  let ready_changes = 999
end
print ready_changes
.endc
.end
