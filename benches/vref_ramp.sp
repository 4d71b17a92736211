* OLERA slow reference testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=1m
.param ramp=100u

* VIN and EN up from the start, VREF rising from 0 to 1.2 V over ramp
vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 pwl(0 0 {ramp} 1.2)
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)

.csparam load_a={iload}
.csparam stop_s={ramp + 20u}

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vin) v(vout) i(vin) v(xdut.xcore.ready)
* Cap the step at 100 ns as in the undervoltage bench. A longer step across the moment when
* the soft-start pulls the VREF pin down can land the ready latch in its other state.
tran 100n $&stop_s

* changes of ready after the first 2 us
let high = v(xdut.xcore.ready) gt 0.5*v(vin)
let points = length(high)
let counted = time gt 2u
let change = abs(high[1,points-1] - high[0,points-2])
let ready_changes = mean(change*counted[1,points-1])*(points-1)

* bias alive and VOUT in regulation at the end
let vout_all = v(vout)
let vout_end = vout_all[length(vout_all)-1]
let supply = -i(vin)
let ground_ua = 1e6*(supply[length(supply)-1] - load_a*tanh(vout_end/0.2))
print ground_ua vout_end
if (ground_ua lt 25) or (abs(vout_end - 1.8) gt 0.036)
  echo "bias dead or VOUT out of regulation at the end"
  let ready_changes = 999
end
print ready_changes
.endc
.end
