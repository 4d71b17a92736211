* OLERA VIN ripple at 1 MHz: a transient against the small-signal rejection
.include ../cells/olera.spice
.param vdd=3.3
.param iload=5m
.param ripple=0.1
.csparam ripple_v={ripple}

* ripple of the given amplitude at 1 MHz on VIN, for the transient; 1 V for the AC analysis
vin vin 0 dc {vdd} ac 1 sin({vdd} {ripple} 1meg 0)
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = {iload}*tanh(max(v(vl),0)/0.2)

* the fundamental of VOUT: its products with a 1 MHz sine and cosine, integrated below
bs ps 0 v = v(vout)*sin(2*3.141592653589793*1e6*time)
bc pc 0 v = v(vout)*cos(2*3.141592653589793*1e6*time)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up with the supplies
* stepped, as the other small-signal benches do.
optran 1 1 1 100n 60u 0
save v(vout) v(vref) v(xdut.xcore.REFSS) i(vin) i(vsense) v(ps) v(pc)

* operating point, held to regulation and a live bias
op
let vout_dc = v(vout)
let refss_error_mv = 1e3*(v(xdut.xcore.REFSS) - v(vref))
let ground_current_ua = 1e6*(-i(vin) - i(vsense))
let settled = (abs(vout_dc - 1.8) le 0.036) and (abs(refss_error_mv) le 1) and (ground_current_ua ge 25)
print vout_dc refss_error_mv ground_current_ua

* small-signal rejection at 1 MHz
ac lin 3 0.999meg 1.001meg
let ac_rejection = -db(v(vout))
meas ac ac_rejection_db find ac_rejection at=1meg

* the same ripple in a transient: ten periods after five to settle
tran 2n 15u
meas tran sin_part integ v(ps) from=5u to=15u
meas tran cos_part integ v(pc) from=5u to=15u
meas tran vout_pp pp v(vout) from=5u to=15u
let fundamental = 2/10u*sqrt(sin_part^2 + cos_part^2)
let tran_rejection_db = 20*log10($&ripple_v/fundamental)
let ac_rejection_db = ac1.ac_rejection_db
let difference_db = abs(tran_rejection_db - ac_rejection_db)
if op1.settled eq 0
  echo "operating point off regulation: VOUT, REFSS or ground current"
  let ac_rejection_db = -99
  let difference_db = 99
end
print ac_rejection_db tran_rejection_db vout_pp difference_db
.endc
.end
