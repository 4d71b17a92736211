* OLERA reference load testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=1m

* held by EN low until 20 us, then by the lockout with VIN at 1.8 V, released at 45 us
vin vin 0 pwl(0 {vdd} 20u {vdd} 22u 1.8 45u 1.8 47u {vdd})
ven ensrc 0 pwl(0 0 25u 0 25.1u 1.8 45u 1.8 47u {vdd})
ren ensrc en 10k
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
save v(vin) v(vout) i(vin) i(vref) v(xdut.hold)
tran 20n 95u

* VREF pin current while held, and once Css has settled
let held = (time ge 15u)*(time le 20u) + (time ge 40u)*(time le 45u)
let settled = time ge 90u
let vref_held_na = 1e9*vecmax(abs(i(vref))*held)
let vref_settled_na = 1e9*vecmax(abs(i(vref))*settled)
let hold_v = vecmin(v(xdut.hold) - 0.6*v(vin) + 99*(1 - held))

* bias alive and VOUT in regulation at the end
let vout_all = v(vout)
let vout_end = vout_all[length(vout_all)-1]
let supply = -i(vin)
let ground_ua = 1e6*(supply[length(supply)-1] - load_a*tanh(vout_end/0.2))
print hold_v ground_ua vout_end
if (ground_ua lt 25) or (abs(vout_end - 1.8) gt 0.036) or (hold_v lt 0)
  echo "soft-start not held, bias dead, or VOUT out of regulation"
  let vref_held_na = 99999
  let vref_settled_na = 99999
end
print vref_held_na vref_settled_na
.endc
.end
