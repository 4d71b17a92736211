* OLERA range select

.subckt select VIN VSS SEL range12 range18

* weak pull-down
* Two W=0.5 L=20 devices in series with their gates on VIN, so an open pin reads low. The pair
* sinks 1.4 uA (ss, -40 C, 2.4 V) to 5.8 uA (ff, -40 C, 3.6 V) from a pin at VIN.
xmw1 SEL VIN weak VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw2 weak VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffer into the two range nets
* range18 gates the divider's bottom switch and the PMOS of the Cc piece's transmission gate,
* range12 its NMOS and the pull-down's enable. They are not named sel, since ngspice folds case.
xmn1 range18 SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 range18 SEL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 range12 range18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 range12 range18 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw1 range12 VSS 10f
cw2 range18 VSS 20f
.ends select
