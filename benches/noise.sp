* OLERA output-noise testbench
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
.csparam vset={1.8-0.6*sel}
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*sel}

vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 dc 1.2 ac 1
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k
xdut vin 0 en vref vout selpin olera
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = 1m*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies start at full value: ramped, as
* in the transient benches, the small-signal analyses after the fallback read no loop gain and
* no OTA current at slow, -40 C.
optran 1 1 1 100n 60u 0

* integrated output noise, 10 Hz to 100 kHz
noise v(vout) vref dec 50 10 100k
setplot noise2
let vout_uvrms = 1e6*onoise_total

* operating point that the noise ran at, held to regulation and a live bias
op
let vout_dc = v(vout)
let refss_error_mv = 1e3*(v(xdut.xcore.REFSS) - v(vref))
let ground_current_ua = 1e6*(-i(vin) - i(vsense))
print vout_dc refss_error_mv ground_current_ua
let vout_uvrms = noise2.vout_uvrms
if (abs(vout_dc - vset) gt 0.02*vset) or (abs(refss_error_mv) gt 1) or (ground_current_ua lt alive_ua)
  echo "operating point off regulation: VOUT, REFSS or ground current"
  let vout_uvrms = 99999
end
print vout_uvrms
.endc
.end
