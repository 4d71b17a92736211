* OLERA bias

.subckt bias VIN VSS EN VREF REFSS nbias pcas ncas ready hold pgate

* beta multiplier
xmp1 ngate pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA at 0.25 uA/um, VSG 1.24 V (pfet_tt, L=4); long for matching and output resistance
xmp2 pgate pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the 1 uA mirror
xmn1 ngate ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.05 uA/um, gm/ID 18.5 (nfet_tt, L=2): weak inversion, so I = n UT ln(8) / R is PTAT
xmn2a pgate ngate rtop VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of 8 copies of xmn1, K = 8 gives n UT ln K near 70 mV across R
xmn2b pgate ngate rtop VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of 8 copies of xmn1
xmn2c pgate ngate rtop VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of 8 copies of xmn1
xmn2d pgate ngate rtop VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of 8 copies of xmn1
xmn2e pgate ngate rtop VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of 8 copies of xmn1
xmn2f pgate ngate rtop VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of 8 copies of xmn1
xmn2g pgate ngate rtop VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of 8 copies of xmn1
xmn2h pgate ngate rtop VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of 8 copies of xmn1
xr1a rtop r1 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ 4 units of 21 kOhm; the PTAT drop across 84 kOhm sets 0.94 uA at typical
xr1b r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr1c r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr1d r3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit

* nbias, one unit at 2 uA
xmp3a nbias pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmp2, two give 2 uA
xmp3b nbias pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmp2
xmn3 nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ the OTA's tail unit as a diode, 2 uA at 0.25 uA/um, gm/ID 12.3 (nfet_tt, L=4); two fingers of 4 um keep the tail's VDSAT low at ss, 125 C with low resistors

* ncas, cascode replica on a PTAT drop
xmp4a ncas pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmp2, two give 2 uA
xmp4b ncas pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmp2
xmn4 ncas ncas nsource VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the OTA's NMOS cascode at the same density
xr2a nsource n1 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ 7 units against the 4 of the reference set the unit's VDS
xr2b n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr2c n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr2d n3 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr2e n4 n5 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr2f n5 n6 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr2g n6 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit

* pcas, cascode replica under a PTAT drop
xr3a VIN p1 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ 7 units against the 4 of the reference set the unit's VSD
xr3b p1 p2 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr3c p2 p3 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr3d p3 p4 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr3e p4 p5 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr3f p5 p6 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr3g p6 psource VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xmp5 pcas pcas psource VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the OTA's PMOS cascode at the same density
xmn5 pcas nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one tail unit, 2 uA

* start-up
xmp6 ngate current feed VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects into the NMOS diode while the sensed current is low
xmp7 feed disable VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, small on-resistance against xmp6

* current check
xmp9 current pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the reference current
xmn9a current VREF stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with xmn9b sinks what xmp9 gives at half the reference current
xmn9b stack VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longer than the model allows in one

* supply divider
xmp12 top hold switched VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the hysteresis resistor once ready
xr4h switched top VSS sky130_fd_pr__res_high_po w=0.69 l=131.1 $ hysteresis
xc4 top tap sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ speed-up cap, matches the poly capacitance below the tap so that the tap follows a VIN ramp
xr4a top d1 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ 6 units above the tap
xr4b d1 d2 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr4c d2 d3 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr4d d3 d4 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr4e d4 d5 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr4f d5 tap VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5a tap e1 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ 10 units below the tap
xr5b e1 e2 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5c e2 e3 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5d e3 e4 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5e e4 e5 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5f e5 e6 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5g e6 e7 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5h e7 e8 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5i e8 e9 VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xr5j e9 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=394.25 $ unit
xmp8 switched disable VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the divider off with EN, a few mV at 1 uA

* supply comparator
xmn10 mirror tap tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, leaves headroom at VIN 1.9 V
xmn11 compare VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn10
xmn12 tail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one tail unit, 2 uA for speed on a VIN ramp
xmp10 mirror mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load diode
xmp11 compare mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmp10

* dip detector
xmn40 dleft tap dtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ tap against REFSS; three fingers against two of xmn41 offset the divider switch's drop and the output stage's early trip
xmn41 dright REFSS dtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two fingers of xmn40's 4 um
xmn42 dtail VREF dsource VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the pair's W/L leaves the tail 0.1 V of VDS; on VREF and not on nbias, which sags while VIN falls
xr42a dsource s1 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ 4 units of 21 kOhm set the tail current
xr42b s1 s2 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr42c s2 s3 VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xr42d s3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=87.9 $ unit
xmp40 dleft dleft VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ load diode, 5 um against the copy's 4 um to center the trip
xmp41 dright dleft VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy
xmp48 dright pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixteenth of xmp2 holds the output high while the pair has no tail current
xmp44 dright ready VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the output while ready is low, so a restart never sees a stale trip
xmp43 armed hold VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charging only while ready is high
xmp42 dip dright armed VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the stretch capacitor
xc40 dip VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ stretch
xmn43 dip nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of a tail unit discharges the stretch capacitor
xmn44 compare dip VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the supply comparator

* reference check
xmp45 sense pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmp2, 0.5 uA
xc45 sense VIN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ lifts sense with VIN, so the check starts absent while the bias current is still zero
xmn45 sense VREF degenerate VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide, so the rising threshold stays near 1 V at ss, -40 C; L = 2 um, because at 0.5 um the drain's pull on the threshold left VREF reading present down to 0.11 V at typical (schematic)
xr45a degenerate h1 VSS sky130_fd_pr__res_high_po w=0.69 l=285 $ 2 units set the hysteresis
xr45b h1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=285 $ unit
xmn46 degenerate present VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the degeneration once VREF is present
xmp47 present sense VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, long against crowbar current
xmn47 present sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, long against crowbar current
xmn48 compare sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the supply comparator

* enable
xmp20 disable EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmn20 disable EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmp21 enable disable VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmn21 enable disable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmp22 pgate enable VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the mirror off
xmn22 ngate disable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the reference at zero
xmn23 nbias disable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the OTA tail off
xmn13 compare disable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the unbiased comparator output off mid-rail

* ready logic
xmp24 short current VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, long against crowbar current
xmn24 short current VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, long against crowbar current
xmp26 low compare VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, long against crowbar current
xmn26 low compare VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, long against crowbar current
xmp27 nor1 disable VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, so twice as wide
xmp28 nor2 short nor1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xmp29 ready low nor2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xmn27 ready disable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down
xmn28 ready short VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down
xmn29 ready low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down
xmp30 hold ready VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverter; 4 um lifts hold, its 1.8 pF and the discharge's gate in tens of ns
xmn30 hold ready VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* power-up state
* Below the PMOS threshold, near 1 V of VIN, no device drives ready or hold. The capacitors
* keep ready at VSS and hold at VIN through that stretch, so the gate hold (xmh in the OTA)
* conducts as soon as VIN passes its threshold and the output discharge as soon as VIN passes
* the NMOS threshold, before the pass device does. Without them ready sat near 0.45 VIN and
* VOUT rose 178 mV at slow, 0.1 mA while VREF was still absent (doc/failures.rst).
xc30 ready VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, ten times ready's gate load, most of it the gate hold's 8 um2
xc31 hold VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF holds hold within a few % of VIN against the discharge's 25 um2 gate; 20 x 20 left 34 mV at typical

* VIN step hold
* 0.98 pF from VIN to each VIN-referred bias node, so that a VIN step does not move the currents
* that the PMOS units and the cascodes set. With the edge injector at the gate they are worth
* only 0.2 to 4.0 mV of the step's excursion and 0.2 to 0.3 dB of rejection at 1 MHz, and they
* slow core_start from 8.23 to 8.29 us at ss, -40 C (schematic, the injector's first cut, ss
* devices with nominal passives); the margin to 12 us stays.
xcpg VIN pgate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcpc VIN pcas sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bias
