* OLERA undervoltage threshold testbench
.include ../cells/olera.spice
.param vdd=2.4
.param ramp=200u

* VIN from 1.75 V up to 2.15 V at 2 mV/us, on to vdd and back the same way
vin vin 0 pwl(0 1.75 5u 1.75 {5u+ramp} 2.15 {7u+ramp} {vdd} {12u+ramp} {vdd} {14u+ramp} 2.15 {14u+2*ramp} 1.75 {19u+2*ramp} 1.75)
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* core alone, feedback input held low as in dropout
vfb vfbsrc 0 1.1
rfb vfbsrc vfb 10k
xdut vin 0 en vref vfb gate hold core

.csparam ramp_s={ramp}

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vin) v(xdut.ready) i(vin) v(gate)
let tstop = 19u + 2*ramp_s
* Cap the step at 100 ns. With ngspice's own steps of up to 0.12 us the ready latch jumped
* back once at fast, -40 C (sample 30 read three changes on the rising ramp, and one with a
* 20 ns cap).
tran 0.2u $&tstop 0 100n

* ready as a logic level, and its changes on each ramp
let high = v(xdut.ready) gt 0.5*v(vin)
let points = length(high)
let top = time gt (9.5u + ramp_s)
let step = abs(high[1,points-1] - high[0,points-2])
let late = top[1,points-1]
let up_changes = mean(step*(1 - late))*(points-1)
let down_changes = mean(step*late)*(points-1)

* lowest VIN with ready high on each ramp
let rise_v = vecmin(v(vin) + 99*(1 - high) + 99*top)
let fall_v = vecmin(v(vin) + 99*(1 - high) + 99*(1 - top))
let hysteresis_mv = 1000*(rise_v - fall_v)

* bias alive at vdd, from the core's supply current
* The core alone draws 39.4 uA at typical and 26.6 uA at slow, without the regulator's
* 10 uA divider, so the check is at 18 uA rather than 25 uA.
let plateau = top*(time lt (12u + ramp_s))
let supply = -i(vin)
let ground_ua = 1e6*vecmin(supply + 1*(1 - plateau))

* OTA output floor with its feedback input 0.1 V low
let gate_floor_v = vecmax(v(gate)*plateau)
print up_changes down_changes ground_ua gate_floor_v
if (abs(up_changes - 1) gt 0.5) or (abs(down_changes - 1) gt 0.5) or (ground_ua lt 18)
  echo "ready does not change exactly once each way, or bias dead"
  let rise_v = 99
  let fall_v = 0
  let hysteresis_mv = -999
end
print rise_v fall_v hysteresis_mv
.endc
.end
