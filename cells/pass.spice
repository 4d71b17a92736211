* OLERA pass device

.subckt pass VIN GATE VOUT

* 1000 um, L = 0.5 um, 50 fingers of 20 um
* 5 mA is 5 uA/um, VSG 1.24 V at typical and 1.38 V at ss, -40 C (pfet tables, L=0.5), so
* at VIN 2.1 V the OTA keeps the gate well above its floor. At 0.1 mA and 125 C its gm of
* 1.59 mS (ff) puts the light-load output pole near 1.3 MHz with 200 pF. The width is at the
* top of the planned range because an 800 um or 600 um device needs a larger gate swing
* between 0.1 and 5 mA, which cost more on the load step than its gate capacitance saved.
xm1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.08
.ends pass
