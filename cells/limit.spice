* OLERA current limit

.subckt limit VIN VSS GATE PULL VOUT VREF HOLD

* enable
* The reference runs only while the lockout releases, so that EN low draws nothing from VIN.
xmin ready HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip ready HOLD VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference current, VREF across a resistor
* The amplifier holds rset at VREF, so the reference is VREF / 240 kOhm and spreads with the
* resistor alone, where a copy of the bias current spreads 2.1 times over the corners. Its tail
* and input are gates on VREF, so the pin carries no current.
xmt source VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 to 1.0 uA, like the pull-down's tail
xme tail ready source VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 drive VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 keeps the offset a small part of 1.2 V
xm2 diode rset tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 diode diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 drive diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff drive ready VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmset rset drive VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so it matches its copy at 5 uA
xrset rset VSS VSS sky130_fd_pr__res_high_po w=0.69 l=500 $ 240 kOhm, 5 uA of ground current
xcm drive VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF to VIN, so drive follows a fast fall of VIN; crossover 2.4 to 6.3 MHz, at least 71 deg

* reference copy
xmref node drive VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ six times, 30 uA against a quarter of the sensed current: 12 mA before the drain's VDS and the OTA's share

* sense device
* Placed in the pass device's array with its L and source, it carries a hundredth of the pass
* current while both are in saturation.
xms sdrain GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense drain held at VOUT
* A diode from VOUT sets the common-gate device's gate, so its source sits near VOUT when it
* carries the diode's current density, that of a 5 mA load. In dropout the pass device leaves
* saturation and a sense drain left low would not, so it would read high. With the drain on the
* sensed node instead, dropout at 2.1 V and 5 mA was still met (1.7993 V, slow, 125 C), since
* the pass device is there near the edge of saturation. In the 1.2 V range the diode is off and
* the drain sits 0.1 to 0.4 V above VOUT, on the side that reads low; VIN never comes near
* dropout there.
xmc sensed bias sdrain VIN sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 50 times xmr; at 5 mA the drain sits 60 to 90 mV above VOUT
xmr bias bias VOUT VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb bias VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 to 1.0 uA; its spread moves the held drain by tens of mV

* sensed current, a quarter of it against the reference copy
xmn1a sensed sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1b sensed sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1c sensed sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1d sensed sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 node sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter, so 5 mA costs 62 uA and not 100 uA

* excess onto the gate
* Below the limit node sits at VIN and the pull-up is off. Above it the diode carries the
* excess and the pull-up sixteen times that, so the OTA's sink moves the limit by a few
* percent only.
xmy node ready VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd node node VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu PULL node VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* estimated wire loads
* The sense drain runs from inside the pass device's array.
cw1 node VSS 5f
cw2 sdrain VSS 20f
cw3 sensed VSS 5f
.ends limit
