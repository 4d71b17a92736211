* OLERA function testbench
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
.param iload=1m
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*sel}

* supply ramp, enable following VIN
vin vin 0 pwl(0 0 10u {vdd})
ren vin en 10k

* reference through its source resistance
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k
xdut vin 0 en vref vout selpin olera

* load: 200 pF MIM and a sink that collapses near 0 V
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
tran 20n 60u

* settled output
meas tran vout_settled avg v(vout) from=50u to=60u
meas tran vin_current avg i(vin) from=50u to=60u
meas tran load_current avg i(vsense) from=50u to=60u
let ground_ua = 1e6*(-vin_current - load_current)
let vout_lowest_v = vecmin(v(vout))
let vout_v = vout_settled

* report a failing figure for a dead bias or a sink pulling VOUT below ground
if ground_ua lt alive_ua
  echo "bias dead: ground current below the alive level of the range"
  let vout_v = 0
end
if vout_lowest_v lt -0.3
  echo "VOUT went below -0.3 V"
  let vout_v = 0
end
print ground_ua vout_lowest_v
print vout_v
.endc
.end
