* OLERA enable testbench
* VIN is already up when EN rises at 5 us through its source resistance.
.include ../cells/olera.spice
.param vdd=2.4
.param iload=5m

vin vin 0 {vdd}
ven ensrc 0 pwl(0 0 5u 0 5.1u {vdd})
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
save v(vout) i(vin)
tran 10n 45u

* settling counted from the EN edge
let outside = abs(v(vout) - 1.8) gt 0.036
let settle_us = 1e6*(vecmax(time*outside) - 5u)
let vout_peak_v = vecmax(v(vout))
let vout_lowest_v = vecmin(v(vout))

* bias alive at the end, from the ground current
let vout_all = v(vout)
let vout_end = vout_all[length(vout_all)-1]
let supply = -i(vin)
let ground_ua = 1e6*(supply[length(supply)-1] - load_a*tanh(vout_end/0.2))
print ground_ua vout_lowest_v
if (ground_ua lt 25) or (vout_lowest_v lt -0.3)
  echo "bias dead, or VOUT below -0.3 V"
  let settle_us = 999
  let vout_peak_v = 99
end
print settle_us vout_peak_v
.endc
.end
