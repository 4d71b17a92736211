* OLERA feedback divider

.subckt divider VOUT VFB VSS range12 range18

* three 60 kOhm units, one above VFB and two below
* 180 kOhm draws 10 uA at 1.8 V. Equal units keep the 2/3 ratio set by matching and not by
* absolute sheet resistance.
xr1 VOUT VFB VSS sky130_fd_pr__res_high_po w=1.41 l=257.15
xr2 VFB mid VSS sky130_fd_pr__res_high_po w=1.41 l=257.15
xr3 mid bottom VSS sky130_fd_pr__res_high_po w=1.41 l=257.15

* bottom switch, open in the 1.2 V range
* With the bottom open no current flows through the upper unit, so VFB equals VOUT and the
* switch sits outside the feedback path. Closed it carries the 10 uA, and its on-resistance adds
* to the 120 kOhm below the tap. W = 40 um keeps that under 0.1 % at ss, -40 C and VIN 2.4 V;
* off, it leaks 4.4 nA at ff, 125 C, which the upper unit turns into 0.26 mV at VOUT.
xms bottom range18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* bypass of the upper unit in the 1.2 V range
* With the bottom open the upper unit carries no current but still feeds VFB from 60 kOhm,
* against the input pair's gate and the lower units' capacitance. The gate shorts it, so VFB's
* pole leaves the crossover. It carries no DC current, so its resistance sets no error.
xmb VOUT range12 VFB VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbp VOUT range18 VFB VOUT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dummies at both ends
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=257.15
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=257.15

* estimated wire loads
cw1 mid VSS 10f
cw2 bottom VSS 10f
.ends divider
