* OLERA edge injector
* A VIN step moves the pass gate with VIN only if something charges the gate's capacitance to
* VOUT, Cc plus 0.2 pF of the pass device: 13.1 pF at typical and 14.6 pF at ss, that is 15.7
* and 17.5 uA for a 1.2 V step in 1 us, where the OTA sinks at most 13.9 uA at ss, -40 C, and
* only with its pair fully steered. This block senses dVIN/dt on a capacitor to VSS and mirrors
* that current into the gate eight to one, sourcing while VIN rises and sinking while it falls.
* The current depends on VIN alone and not on the gate's voltage, so inside the loop it is no
* capacitance at the gate (doc/loop_analysis.rst). Standing currents at typical, VIN 3.3 V,
* 5 mA, 27 C (schematic operating point): 0.34 uA in each of the replica and the sensor, 2.57 uA
* sourced and 2.58 uA sunk at the gate. Their mismatch moves VOUT with a sigma of 1.95 mV
* (60 seeds of the block alone, typical, against the OTA's 175 uS).

.subckt edge VIN VSS GATE nbias pcas ncas pgate

* replica
* Sets the sensor's standing current and the common gate's bias r2, two VSG below VIN. xmq is
* three quarters of a bias unit's W/L. A wider one (W = 2 um) gave 2.5 dB more rejection at
* 1 MHz but took the ground current to 60.05 uA at typical (schematic, first cut).
xmq r2 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of the sensor's diode xmrd
xmpa r1 r1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the common gate xmfc, its well on its source as xmfc's: with the well at VIN the body
* effect lifted its VSG to 1.33 V and starved the replica to 22 nA at ss, -40 C and VIN 2.4 V
* (schematic operating point)
xmpb r2 r2 r1 r1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 1.8 pF carries r2 down with VIN on a falling edge, against 136 fF of r2's extracted wiring;
* the replica alone slews r2 at 0.34 uA (0.21 pF here, in the first drawing of the core, gave
* 219 mV at typical, -40 C, 5 mA; doc/failures.rst)
xcq VIN r2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* sensor
* k is held by 1.37 pF to VSS. While VIN rises the diode xmrd charges it and carries
* C dVIN/dt; while VIN falls r2 falls with VIN and the common gate xmfc discharges k into the
* NMOS diode xmfd. Both carry the replica's current at rest, so the sensor is class AB and its
* pole, (gm of xmrd + gm of xmfc) / C, sits near 2 MHz. Eight times 1.37 pF is 10.9 pF, below
* the gate's 13.1 pF: 30 x 30 um held the step to 36 mV against 42 mV at ss, -40 C, 5 mA, but
* gave 0.7 to 1.0 dB less rejection at 1 MHz (schematic, first cut; the ss runs of this
* file's comments took nominal passives).
* xmrd is 4/2 and not 2/1: in weak inversion a diode's VT mismatch moves its current by
* dVT / (n UT), and at 2/1 the two standing currents' mismatch moved VOUT with a sigma of
* 3.13 mV (60 seeds of the block alone). Larger still (the NMOS side as well) gave 1.49 mV but
* cost 2.6 dB of rejection at 1 MHz and 15 mV of the step (schematic, typical and ss, -40 C).
xmrd k k VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfc b r2 k k sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* L = 2 um, since at 1 um the sink moved by 27 % between VIN 2.4 and 3.6 V; 2.04 um wide, so
* that the cascoded sink equals the source at typical (2.57 and 2.58 uA)
xmfd b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.04 l=2 nf=1 ad=0.592 as=0.592 pd=4.66 ps=4.66
xck k VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* outputs, eight fingers of each diode's finger, cascoded
* 17.5 uA at the edge is 0.55 uA/um in the PMOS and 1.1 uA/um in the NMOS. Without the
* cascodes the outputs' conductance took the loop's DC gain from 106.8 to 81.4 dB (typical,
* 0.1 mA, schematic); with them on the OTA's own pcas and ncas it is 104.9 dB.
xmro so k VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=36.32 ps=45.4
xmfo sn b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmroc GATE pcas so VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmfoc GATE ncas sn VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* bias hold
* On a falling edge the beta multiplier's 1 uA diode must also discharge pgate's capacitance to
* VSS, so pgate lagged VIN by 28 mV and every bias current fell with it, the current that sets
* the OTA's cascode bias ncas by 29 % (1 us edge, typical, -40 C, 5 mA, schematic). A share of
* the sensor's current into pgate moves it with VIN. At a sixteenth the drawn core at slow,
* -40 C still let ncas fall by 0.15 V and the outputs' cascodes run out of headroom (181 mV);
* at about a quarter, 81 and 73 nA at rest (typical), it held the step to 87 mV there. In the
* schematic, with less capacitance on pgate, the same share moves the bias currents the other
* way, by 25 to 30 % during the edges.
xmpp pgate k VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn pgate b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends edge
