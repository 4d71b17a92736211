* OLERA ripple-rejection testbench
.include ../cells/olera.spice
.param vdd=3.3

vin vin 0 dc {vdd} ac 1
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera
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
save v(vout) v(vref) v(xdut.xcore.REFSS) i(vin) i(vsense)

* operating point, held to regulation and a live bias
op
let vout_dc = v(vout)
let refss_error_mv = 1e3*(v(xdut.xcore.REFSS) - v(vref))
let ground_current_ua = 1e6*(-i(vin) - i(vsense))
let settled = (abs(vout_dc - 1.8) le 0.036) and (abs(refss_error_mv) le 1) and (ground_current_ua ge 25)
print vout_dc refss_error_mv ground_current_ua

* rejection of the VIN ripple
ac dec 20 10 10meg
let rejection = -db(v(vout))
meas ac rejection_1mhz_db find rejection at=1meg
meas ac rejection_1khz_db find rejection at=1k
if op1.settled eq 0
  echo "operating point off regulation: VOUT, REFSS or ground current"
  let rejection_1mhz_db = -99
  let rejection_1khz_db = -99
end
print rejection_1khz_db rejection_1mhz_db
.endc
.end
