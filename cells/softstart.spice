* OLERA soft-start

.subckt softstart VIN VSS VREF REFSS nbias ready hold

* Rss, 186 kOhm
* The pin gives Css only the last tens of millivolts; the driver below brings the rest from VIN.
* Rss bounds what the pin can lose while REFSS is still far below it.
xr1 VREF far VSS sky130_fd_pr__res_high_po w=0.69 l=394.25

* series switch
* Opens Rss from Css while hold is high, so the reset draws nothing from the VREF pin and the
* undervoltage comparator sees the same reference both ways. It sits at the Css end so that Rss
* stays charged to VREF and filters hold's edge. At the pin end it drew the strip's own charge
* and pulled the pin down by 67 mV at release (typical, schematic). Its well follows its source.
xm2 REFSS hold far far sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Css, 20 pF
* kT/C of 20 pF is 14 uV, 21 uV at VOUT.
xc1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reset switch
* Holds Css at zero while hold is high. Off in regulation, so its noise never reaches REFSS.
xm1 REFSS hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre-charge comparator, 3/4 of a bias unit
* 1.5 uA; at 1 uA the core's start-up at ss, -40 C held its current only after 12.3 us
* (schematic).
xm3 tail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 sense REFSS tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm5 drive VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* offset mirror, two to one
* The copy returns twice the REFSS side's current to the VREF side, so the drive diode carries
* current only while REFSS is below VREF by more than the offset, on average 41 mV at ss, -40 C
* and 73 mV at ff, 125 C, with a spread of 4.4 mV sigma (schematic). In regulation the copy
* takes all of xm5's current and the driver is off. 32 and 64 um2 keep the mirror's part of
* that spread small.
xm6 sense sense VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm7 drive sense VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* sense keep-alive, an eighth of a bias unit
* Keeps xm6 conducting while REFSS is far below VREF, so that its gate does not have to slew from
* off when REFSS arrives. Without it REFSS passed VREF by 53 mV at ss, -40 C (schematic).
xm11 sense nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* driver, 24 to one
* Charges Css from VIN with up to 24 times the tail current and tapers to zero at the offset.
* L = 1 um, since at 0.5 um its leakage at ff, 125 C lifted REFSS 0.18 mV above VREF
* (schematic).
xm8 drive drive VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 REFSS drive VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=24 ad=3.48 as=3.77 pd=27.48 ps=29.77

* driver hold
* Holds the driver's gate at VIN until ready.
xm10 drive ready VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends softstart
