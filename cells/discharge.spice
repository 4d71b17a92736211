* OLERA output discharge

.subckt discharge VOUT HOLD VSS

* Pulls VOUT to VSS while the lockout holds: with EN low, with VIN below the lockout's
* threshold, after a dip, and with VREF absent. On a VIN ramp from 0 the pass device conducts
* from about 1 V of VIN while its gate is still held near VSS by Cc, and the gate hold cannot
* act below the PMOS threshold; HOLD follows VIN through its capacitor from the start, and the
* NMOS threshold lies below the pass device's. On the 10 us ramp with VREF absent and 0.1 mA,
* the gate hold and the power-up capacitors alone left VOUT 55 to 64 mV high; with this device
* 19 (slow), 29 (typical) and 37 mV (fast) (vref_late, signoff sim, extracted core).
* W = 50 um: 100 um gave 32 mV at fast and 200 um 29 mV, since both devices are near
* threshold there and the NMOS current saturates with VDS. Off in regulation (HOLD at VSS).
xm1 VOUT HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=53.625 ps=64.35

.ends discharge
