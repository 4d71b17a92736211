* OLERA dropout testbench
* VIN rises to the row's low supply and stays there, so the regulator starts as it would.
.include ../cells/olera.spice
.param vdd=2.1

vin vin 0 pwl(0 0 10u {vdd})
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = 5m*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) v(xdut.gate) i(vin) i(vsense)
tran 20n 50u
meas tran vout_settled avg v(vout) from=45u to=50u
let vout_v = vout_settled
meas tran gate_v avg v(xdut.gate) from=45u to=50u
meas tran vin_current avg i(vin) from=45u to=50u
meas tran load_current avg i(vsense) from=45u to=50u
let ground_ua = 1e6*(-vin_current - load_current)
let vout_lowest_v = vecmin(v(vout))
print ground_ua vout_lowest_v
if (ground_ua lt 25) or (vout_lowest_v lt -0.3)
  echo "bias dead, or VOUT below -0.3 V"
  let vout_v = 0
end
print vout_v
.endc
.end
