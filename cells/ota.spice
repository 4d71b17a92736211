* OLERA error amplifier
* Symmetric OTA with an NMOS input pair, PMOS mirrors of six fingers to two and
* wide-swing cascode outputs. inp (VFB) raises out through the PMOS mirror,
* inn (soft-start reference) lowers it through the NMOS mirror.

.subckt ota VIN VSS inp inn out nbias pcas ncas ready

* tail, 4 bias units
* I_A = 4 x 2 uA = 8 uA by design, four units of the bias block's W=8 L=4 diode, and 7.55 uA
* at typical as built. At 0.25 uA/um its VDS stays 0.10 V above VDSAT at ss, -40 C and
* 0.11 V at ss, 125 C with low resistors, where units of W=4 left only 0.047 V.
xm0 tail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* input pair
* 4 uA in W=40 L=4 is 0.1 uA/um, gm/ID 15.8 and VGS 0.84 V (nfet_tt, L=4); at ss, -40 C the
* 2.6 uA there gives VGS 0.93 V (nfet_ss), which leaves the tail its headroom under 1.2 V.
* Gm = B gm1 = 2.81 x 61.8 uS = 173 uS at typical sets the crossover with Cc. 160 um^2 each
* gives a 1-sigma offset of 13.3 / sqrt(160) = 1.05 mV (A_VT from sizing/tables/mismatch.csv).
xm1 d1 inn tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm2 d2 inp tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* diode loads, 2 units each
* 4 uA in W=16 L=2 is 0.25 uA/um, VSG 1.16 V and gm/ID 10.8 (pfet_tt, L=2). First-stage gain
* gm1/gm3 is about 1.4. The mirror poles from gate capacitance alone are 34 MHz (PMOS) and
* 45 MHz (NMOS), and with the drain junctions Gm falls 3 dB at 23.8 MHz.
xm3 d1 d1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm4 d2 d2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* mirrors, six fingers against two
* Six fingers of the diode's 8 um finger, so the ratio follows the finger count and not an edge
* effect. B as built is 2.81 and not 3, because each copy sits at VSD 0.29 V against its
* diode's 1.15 V at L = 2 um. The output sources 21.6 uA and sinks 21.0 uA at most at
* typical, and 14.6 and 13.9 uA at ss, -40 C; that is the current that slews the gate.
xm5 s5 d1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xm6 s6 d2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* PMOS cascodes
* The design's 12 uA in W=48 L=1 is 0.25 uA/um, the density of the bias block's pcas
* replica. The output resistance is 86 MOhm on this side and 128 MOhm on the NMOS side,
* 50 MOhm together, at typical. gm ro ro without the cascodes' body effect gives 66 and
* 94 MOhm, 23 % and 27 % low.
xm5c n5 pcas s5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xm6c out pcas s6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* wide-swing NMOS mirror
* The design's 12 uA in W=12 L=4 is 1 uA/um, VGS 1.07 V at VDS 0.3 V (nfet_tt_vds0p3,
* L=4). ncas holds their VDS near 0.3 V, so the gate can swing to within about 0.4 V of
* ground.
xm7 s7 n5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm8 s8 n5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm7c n5 ncas s7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm8c out ncas s8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* output hold until ready
* Pulls the pass gate to VIN while ready is low. It must win against the output's largest
* sink current, 29.6 uA at ff, 125 C, and, on a VIN ramp, carry Cc's charge while VIN is
* barely above its threshold, so it is short and 16 um wide: at 4 um VOUT rose 95 mV at slow,
* 0.1 mA on a 10 us ramp with VREF absent, at 16 um 62 mV, at 40 um 67 mV (its gate lifts ready)
* (vref_late with the power-up capacitor on ready and no output discharge, extracted core).
xmh out ready VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.ends ota
