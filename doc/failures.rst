Design failures
===============

Each entry is a failure met while the first-cut regulator was built, with its cause and the fix
that is now in the circuit or bench. Figures are from the schematic, at the run named.

Miller capacitor of 24 pF
-------------------------

The first loop used Cc = 24 pF, the middle of the range that a unity-gain frequency near
0.8 MHz suggests when the OTA's transconductance is taken from the plan. The 5 to 0.1 mA load
step then overshot by 149 mV at 125 C (``load_step``, typical process, with the bias block still
a stub), one millivolt inside the 150 mV limit.

Cause: the OTA's 24 uA of output current had to move 24 pF plus the pass gate, so the gate
slewed during the step and the loop was slower than its small-signal bandwidth.

Fix: Cc was halved to 12 pF and Rz raised to about 10 kOhm to keep the zero near the light-load
output pole. ``load_step`` at typical then gave 57 mV under and 72 mV over. The next entries
moved Cc again, to 17.7 pF.

Nulling resistor above 14 kOhm
------------------------------

With Cc at 12 pF, an Rz of 20 kOhm or more (res_high_po, l = 60 um and longer) moved the zero
below the output pole, but the 5 mA load step rang and its excursions grew.

Cause: Rz forms a pole with the pass gate capacitance and the OTA's output capacitance. At
5 mA the crossover is higher, and that pole reached it.

Fix: Rz went back to 10 kOhm (l = 30 um), which kept the Rz pole near 35 MHz.

Bias start-up time lost on a dead bias
--------------------------------------

With the start-up leg disconnected (``tests/faults/no_startup_leg.patch``) at the slow corner,
``bias_start`` stopped with an ngspice error instead of printing a failing time.

Cause: the failing default of ``start_us`` was a vector made before ``tran``. The transient
opens a plot of its own, so the vector was out of reach when the bias never started.

Fix: the bench keeps ``start_us`` in a shell variable, set to 999 us and replaced only when the
current reaches 90 % of its forced-live value. With the fault applied to a copy, ``signoff sim``
of ``bias_start`` now reads 999 us at slow and 20.0 us at typical.

Gain margin of 4 dB at 5 mA
---------------------------

With Cc = 12 pF and Rz = 10 kOhm, ``loop`` reported phase margins of 68 to 142 degrees, but a
look at the whole curve at 5 mA showed the voltage ratio rising again above 0 dB beyond
15 MHz. Measured properly, the gain margin at 5 mA was 4.1 to 5.2 dB at every corner.

Cause: two faults together. The bench injected only a voltage at VFB, which is exact only
while the divider's 40 kOhm source is small against the input pair's gate impedance, so it
went wrong above a few MHz. And at heavy load the loop gain above the zero flattens at
beta Gm Rz = +1.7 dB, so the crossover sat where the OTA's mirror poles already cost a lot of
phase.

Fix: ``loop`` now combines a voltage and a current injection and prints a failing margin
unless it finds exactly one crossover. Cc is 17.7 pF and Rz 4.9 kOhm, so beta Gm Rz is
-4.3 dB. A ``gain_margin`` row of at least 10 dB now stands beside ``phase_margin``. The
margins are 12.2 dB and 66.4 degrees at worst, and the load step's worst excursion rose from
78 to 101 mV.

Tail below VDSAT at the fast corner
-----------------------------------

``function`` at the fast corner showed the OTA tail at VDS 0.34 V, 4 mV below its VDSAT, and
only 31 mV above it at the slow corner.

Cause: the tail units ran at 1 uA/um, gm/ID 7 to 8, where VDSAT is close to the VDS left
under a 1.2 V input.

Fix: the tail and its bias units are W = 4 um at 2 uA (0.5 uA/um). The ``tail_headroom`` row
holds VDS at least 50 mV above VDSAT. It reads 72 mV at slow and 82 mV at fast.

Load-step overshoot of 136 mV at 125 C
--------------------------------------

Once the limits ran the load step at both temperature ends, ``load_step`` at the slow corner
and 125 C overshot by 136.0 mV (undershoot 102.0 mV) at the end of the 5 to 0.1 mA ramp, with
Cc = 17.7 pF, Rz at l = 20.2 um and an 800 um pass device. That leaves 14 mV against the
150 mV limit, and the aim was 120 mV or less at every corner and both ends.

Cause: at 0.1 mA and 125 C the pass device's gm is lowest, and a crossover of 0.69 MHz
(``loop`` at slow, 0.1 mA, 125 C) was too slow to turn the pass device off before the excess
current had charged the 200 pF.

Each try below was run with ``signoff sim`` of ``load_step`` and ``loop`` at all three
corners, without mismatch. The figures are the worst overshoot (always slow, 125 C), the
lowest phase margin (always fast, 0.1 mA, 125 C) and the lowest gain margin.

.. list-table::
   :header-rows: 1

   * - change
     - overshoot
     - phase margin
     - gain margin
     - result
   * - Cc 80 x 80 um (12.86 pF at typical), Rz l = 20.2 um, pass 800 um
     - 115.2 mV
     - 55.5 deg
     - 12.3 dB
     - met, with 5 mV to spare
   * - Cc 76 x 76 um, Rz l = 20.2 um, pass 800 um
     - 109.2 mV
     - 52.1 deg
     - 12.3 dB
     - met, phase margin close to the plan's 50 degrees
   * - Cc 80 x 80 um, Rz l = 24 um, pass 800 um
     - 113.2 mV
     - 58.5 deg
     - 10.5 dB
     - missed: the larger Rz raised beta Gm Rz, and the gain margin fell to the 10 dB row
   * - Cc 80 x 80 um, Rz l = 20.2 um, pass 600 um
     - 123.5 mV
     - 55.6 deg
     - 12.9 dB
     - missed: worse than 800 um
   * - Cc 80 x 80 um, Rz l = 20.2 um, pass 1000 um
     - 110.7 mV
     - 55.3 deg
     - 11.9 dB
     - met
   * - Cc 80 x 80 um, Rz l = 18 um (4.42 kOhm at typical), pass 1000 um
     - 111.9 mV
     - 53.5 deg
     - 13.0 dB
     - met, kept

The smaller pass device, which the plan listed as a lever, made the step worse. Its gate
capacitance is only 0.54 pF at 0.1 mA (``ota`` bench), against 12.9 pF of Cc, so it saves
little. A narrower device runs at a higher current density at 5 mA and needs a larger gate
swing between the two loads, and the loop takes longer to make it. The wider device does the
opposite, and dropout improves with it.

Fix: Cc is 80 x 80 um (12.86 pF at typical), Rz is l = 18 um (4.42 kOhm) and the pass device
is 1000 um. The worst overshoot is 111.9 mV (109.6 to 115.0 mV over 6 mismatch samples at
slow, 125 C), the worst undershoot 98.6 mV, and the phase margin 53.5 degrees at worst
(52.9 to 54.1 degrees over 6 samples). The OTA and its adaptive tail biasing, the plan's
third lever, were left alone.

Margins printed from a failed operating point
---------------------------------------------

``loop`` at the slow corner, 125 C, VIN 2.1 V and 0.1 mA once printed a phase margin of
75.9 degrees as valid from an operating point at VOUT 1.7511 V, after gmin and source
stepping had failed and ngspice had fallen back to a transient operating point.

Cause: the bench accepted any VOUT within 0.1 V of 1.8 V, and proved the bias alive from the
tail device's current, a probe that an extracted core will not have.

Fix: ``loop``, ``psrr``, ``noise``, ``quiescent`` and ``load_step`` print failing figures
unless VOUT is within 36 mV of 1.8 V, REFSS is within 1 mV of the VREF pin and the ground
current is at least 25 uA. On the present schematic that case converges (VOUT 1.8001 V,
62.6 degrees). Each check was shown failing at typical on a scratch copy:

.. list-table::
   :header-rows: 1

   * - fault in the copy
     - what the benches saw
     - figures printed
   * - divider's top unit l = 280 um instead of 257.15 um
     - VOUT 1.8533 V
     - every figure failing (pm_deg 0, rejection_1mhz_db -99, vout_uvrms 99999, iq_ua 9999,
       undershoot and overshoot 9999)
   * - 50 MOhm from REFSS to ground
     - REFSS 2.40 mV below VREF, VOUT 1.7962 V
     - every figure failing
   * - bias diode xmn3 eight times wider, so the tail runs at an eighth
     - ground current 20.6 uA, VOUT 1.8046 V
     - every figure failing

Mirror factor and output resistance overstated
----------------------------------------------

The OTA's comments and this loop analysis took B as 3, the output current as 24 uA and each
output side as 60 MOhm.

Cause: the mirror copies sit at a VSD of 0.29 V under their cascodes, against the diodes'
1.15 V, and at L = 2 um that makes B 2.81 at typical. The side resistances came from gm ro ro,
which leaves out the cascodes' body effect.

Fix: the ``ota`` bench measures the OTA open-loop on its schematic. At typical it prints B
2.81, 21.5 uA of output current, 88 and 133 MOhm for the two sides and 51 MOhm together,
where gm ro ro gives 67 and 97 MOhm. The comments and ``doc/loop_analysis.rst`` now use these
figures, and the ``tail_headroom`` row reads ``tail_margin_v`` from this bench.

Undervoltage lockout that chattered
-----------------------------------

With VIN falling from 3.3 V and then held just under the falling threshold at 1 mA, ``ready``
changed state 84, 66, 52 and 36 times between 12.5 and 90 us at 1.86, 1.88, 1.90 and 1.92 V
(``uvlo_park``, typical, schematic). VOUT swung by up to 499 mV and the VREF pin fell to
1.105 V. On the 2 mV/us ramp of ``uvlo`` the core's ``ready`` changed state 71 times on the
way up and 79 times on the way down.

Cause: while ``hold`` was high, the soft-start's reset switch held REFSS at 0 V and drew
about 10 uA from VREF through Rss (``vref_held`` reads 9896 nA at slow). The pin then sat near
1.1 V behind its 10 kOhm source, so the comparator rose against a lower reference than it fell
against. At typical and fast the lockout could not even hold ``ready`` low with VIN at 1.8 V,
and ``vref_held`` printed its failing 99999 nA.

Fix: a PMOS (xm2, in its own well tied to VREF) now opens Rss from VREF while ``hold`` is high.
``vref_held`` reads 0.023 nA and ``vref_settled`` 0.0031 nA at typical (0.014 and 0.57 nA at
fast). The thresholds on the
ramp are 1.971 V rising and 1.937 V falling (34.4 mV of hysteresis) at typical, and
``uvlo_park`` counts no change of ``ready`` after VIN settles at any level or corner. Over
30 mismatch samples at every corner and both temperature ends, the rising threshold is at
most 1.984 V and the hysteresis 32.4 to 36.4 mV, so the bias block's comparator was left as
it was.

Soft-start series switch of 20 um
---------------------------------

The first series switch was W = 20 um. ``en_rise`` at slow then settled in 13.4 us, against
11.6 us without the switch.

Cause: at ss and -40 C the switch has a VSG of only 1.2 V, so its resistance adds to Rss while
Css charges.

Fix: W = 40 um in two fingers, which settles in 12.4 us. ``noise`` is unchanged within
0.03 uVrms at every corner (32.12, 28.54 and 36.89 uVrms at typical, slow and fast).

Undervoltage thresholds from a DC sweep
---------------------------------------

The first ``uvlo`` bench swept VIN up and then down in two ``dc`` analyses of 1 mV steps. On
the whole regulator one typical run took 8 min 41 s, because most points needed gmin or
source stepping. On the core alone it was fast, but read 1.939 V both ways, with no
hysteresis.

Cause: under the simulator settings that ``signoff sim`` uses (its log shows compatibility
mode hs a), Newton fails at some points inside the hysteresis band. Gmin stepping then starts
afresh and lands on the other branch, so the sweep loses the latch state. Run outside signoff
without that mode, the same core sweep read 1.971 and 1.938 V.

Fix: the bench drives the core with a transient ramp from 1.75 to 2.15 V at 2 mV/us and
back. Its thresholds are within 0.6 mV of a 0.5 mV/us ramp, and one sample takes about 1 s of
CPU time (180 samples in 96 s on two cores).

EN-low rows that could not fail
-------------------------------

With the EN inverter's inputs tied to VIN on a scratch copy, VOUT stayed at 1.800 V and VIN
drew 150 uA and 5.05 mA, yet ``disabled_vout`` still read 0 V, met.

Cause: the row took the lowest VOUT of a run that starts from 0 V.

Fix: ``disabled`` now judges the last 5 us of a 40 us run with EN low. On the same scratch
copy ``disabled_off_vout`` reads 1800.3 mV (at most 50) and ``disabled_supply`` 5059615 nA
(at most 1000). On the circuit they read at most 0.011 mV and 15.3 nA (fast, 125 C).
``disabled_vout`` stays, to show that the bench load never drives VOUT below -0.3 V.

Dropout recovery that never left regulation
-------------------------------------------

``recovery_settle`` read 0 us at every corner, because at VIN 2.1 V and 5 mA the regulator was
still in regulation.

Cause: the pass gate has its floor at 0.01 to 0.08 V (``uvlo``, every corner and end), but on
a slow fall of VIN at 5 mA it is still at 0.32 to 0.47 V when the lockout asserts at 1.935 to
1.939 V (``vin_recovery``, every corner and both ends). VOUT is then 1.793 V or higher.
Dropout with ``ready`` high cannot be reached.

Fix: ``vin_recovery`` first finds the falling threshold and the gate voltage there. It steps
VIN to 3.6 V in 10 us only from a state with ``ready`` high, VOUT more than 2 % low and the
gate under 0.15 V, and it checks that state again just before the step. On the circuit it
prints ``dropout_reached = 0`` at every corner and end. The recovery rows were dropped, and the
brown-out rows carry recovery. On a scratch copy with one divider unit above the tap removed,
the falling threshold moves to about 1.82 V and the step does run. VOUT then settles in 2.5,
4.0 and 2.3 us with peaks of 1.893, 1.894 and 1.892 V at typical, slow and fast, close to the
1.9 V limit.

Brown-out without the soft-start reset
--------------------------------------

With the soft-start reset switch held off on a scratch copy, REFSS stayed at 1.2 V through
a 10 us dip of VIN to 1.8 V. On VIN's return VOUT peaked at 1.906 V at 0.1 mA (typical) and
1.902 V (fast), because the OTA pulled the released gate down against the full reference.
``brownout`` now checks that the dip asserted the lockout and reset REFSS, and prints 999 us
and 99 V otherwise, so both ``brownout_settle`` and ``brownout_peak`` fail on that copy.

Start-up with a reference that rises with VIN
---------------------------------------------

With VREF rising from 0 to 1.2 V in the same 10 us as VIN (``startup`` with ``refrise=1``, as a
reference on the same rail would behave), VOUT settled in 20.8 us at ss and -40 C (the
``ss_cold_low`` crossing, schematic, Rss of 100 kOhm in four segments), against 20 us.

Cause: the soft-start follows a reference that is itself still rising, so VOUT lags the ramp by
tau = (Rss + 10 kOhm) Css and then settles with the same time constant after VREF stops.

Fix: Rss was shortened, first to three segments (18.7 us at slow, -40 C) and then to one, with
the series switch widened (next entry). The case is kept as the project row
``tracking_startup_settle``, which the four-segment soft-start misses (20.79 us at slow, -40 C).

Core start-up after ready at slow
---------------------------------

The drawn core's ``core_start`` (its VIN current at 90 % of a forced-live operating point
within 12 us of a 10 us ramp to 2.4 V) read 13.03 us at slow and 125 C on the extracted core
(12.82 us on the schematic), with Rss of 100 kOhm and a 40 um series switch.

Cause: in the regulator's loads the OTA's tail draws nothing until one of its inputs is near
1 V, so the core's current waits for ``ready`` (8.2 us into the ramp at slow, VIN near 1.97 V)
and then for REFSS. At ss and -40 C the PMOS series switch has a VSG of only 1.2 V, so it adds
a large resistance to Rss.

Tries, each ``core_start`` at slow on the schematic:

.. list-table::
   :header-rows: 1

   * - change
     - -40 C
     - 125 C
     - result
   * - Rss 75 kOhm, switch 40 um
     - 5.9 us (first crossing on a spike; the current held above 90 % only after 16.8 us)
     - 12.97 us
     - missed
   * - Rss 25 kOhm, switch 40 um
     - 12.67 us
     - not run
     - missed
   * - Rss 50 kOhm, switch 160 um
     - 12.49 us
     - 11.49 us
     - missed
   * - Rss 25 kOhm, switch 160 um
     - 11.37 us
     - 10.25 us
     - met, kept

On the extracted core the kept circuit reads 10.41 us at slow and 125 C (9.94 us once the tail
units were widened, in a later entry). At -40 C its first
crossing (8.38 us) comes from the gate's charging current at ``ready``, and the current stays
above 90 % from 13.7 us.

The faster soft-start raises the start-up peak from 1.8003 V to 1.829 V (fast, 5 mA, 125 C),
against the 1.9 V limit, and the output noise falls slightly (33.8 uVrms at fast).

OTA tail headroom at the passives crossing
------------------------------------------

``make crossings`` ran the ``ota`` bench at ss and 125 C with low resistors and capacitors, a
crossing outside the three sign-off corners. The tail's VDS was only 47 mV above its VDSAT
(``tail_margin_v`` 0.0471 V, against the project row's 50 mV).

Cause: low resistors raise the PTAT bias current, so the tail carried 10.75 uA in units of
W = 4 um at L = 4 um and sat in moderate inversion at 125 C, with a VDSAT of 0.256 V.

Fix: every tail unit (the bias diode, the cascode and comparator legs, and the OTA's tail) is
now W = 8 um in two fingers at the same current, which halves the current density. The margin
is 113 mV at that crossing and 103 mV at slow, -40 C (``ota``, schematic).

Model spread run that never finished
------------------------------------

The first ``model`` bench took the OTA's offset spread from 30 copies of the core, each with
its own bias and gate source, in one deck with a shared VFB swept over 120 mV in 0.5 mV
steps. At typical the run had not finished after 20 minutes and was stopped.

Cause: every one of the 241 sweep points solved all 30 cores, about 4000 devices, with
reltol = 1e-5. Most of that work went into copies far from their own zero crossing.

Fix: each copy now has its own servo that sets its VFB from its GATE current, so one
operating point gives all 30 offsets. The spread deck takes about 20 s, and the whole bench
runs in 30 to 60 s a corner. The same change was made for the offsets at each gate voltage,
which are then refined by a sweep of 0.6 mV around the servo's value.

Reference noise below zero above 70 kHz
---------------------------------------

The model split the noise at REFSS into the soft-start resistor and the bench's 10 kOhm
reference resistor by running ``.noise`` twice, once with the reference resistor set to
1 mOhm, and subtracting. The reference share came out negative above about 70 kHz at
typical.

Cause: removing the 10 kOhm resistor also moved the pole of Rss and Css from 72 kHz to
about 80 kHz, so the second run was filtered less than the first at high frequency.

Fix: Rss and the reference resistor are in series and share one transfer to REFSS, so the
model splits the REFSS density by their ratio, which it reads from the two runs at 10 Hz.
The parts then add up to the REFSS density at every frequency (``model`` bench, typical:
soft-start 15.9 uVrms, reference 5.0 uVrms at VOUT).

Noise vectors missing from the model's regulator deck
-----------------------------------------------------

The regulator deck of the ``model`` bench stopped with "no data saved for Noise analysis",
and on the next try could not find its spectrum under the plot name ``noise1``.

Cause: a ``save`` line for the DC figures also limited what ``.noise`` could keep, and
ngspice numbers noise plots across the whole run, so the name of the spectrum depends on
the analyses before it.

Fix: the deck saves everything, and each spectrum is read with ``setplot previous`` right
after its ``noise`` line, which is the spectral density plot whatever its number.

Undervoltage bench read a false chatter
---------------------------------------

The first ``signoff run`` with the drawn core failed ``uvlo_rise`` and ``uvlo_hysteresis`` at
fast, -40 C, sample 30: ``ready`` changed three times on the rising ramp, and the bench printed
99 V and -999 mV.

Cause: ngspice took a step of 0.12 us across the moment when the soft-start's charge current
pulls the VREF pin down by about 0.19 V, and the ``ready`` latch landed in its other state. The
same sample with the step capped at 20 ns changed once each way (rise 1.9766 V, fall 1.9391 V).

Fix: ``benches/uvlo.sp`` caps the step at 100 ns, which gives the same thresholds within
0.1 mV at 3.5 s a sample. The 180 samples then read 1.955 to 1.992 V and 32.9 to 39.5 mV.

Bias start-up bench with stale loads
------------------------------------

``bias_start`` on the drawn core carried its own copies of the pass device, the Miller branch
and the divider, at the sizes of the first cut (800 um, 17.7 pF), after ``comp`` and ``pass``
had changed.

Cause: the loads were typed into the bench rather than taken from the cells.

Fix: the bench instantiates ``pass``, ``comp`` and ``divider`` as ``core_start`` does. The row
reads 6.42 us at worst (slow, -40 C) as before, and ``no_startup_leg`` still gives 999 us.

Regulation sweep that paid for fifty operating points
-----------------------------------------------------

One ``regulation`` sample took 34.4 s on an idle core at typical (``signoff sim signoff/olera.toml
regulation --corner typical --samples 0``), and the 180 samples were most of CI's simulation time.

Cause: ``signoff`` runs ngspice in HSPICE compatibility mode, and in that mode every point of a
``.dc`` sweep is solved from scratch through the whole operating-point ladder instead of from the
point before. This regulator's operating point needs gmin stepping, so the 50 points of the VIN and
load sweep cost 50 operating points. Nodesets on every node only cut the fallbacks from 48 to 32.

Fix: ``benches/regulation.sp`` solves one operating point and then runs a transient in which VIN
ramps from 2.4 to 3.6 V over 1 ms at 0.1 mA, the load rises to 5 mA in 6 us, and VIN ramps back
over 1 ms. Each load is judged over its own ramp only, since the load's change is the load step's
business. The same sample takes 3.6 s, and the 60 samples at typical take 32 s on 4 cores against
4 min 15 s on 8. Against the DC sweep, every sample's lowest VOUT is 0.08 to 0.17 mV lower and its
highest 0.12 to 0.16 mV higher, which is the ramp's own dynamic error (the gate must follow VIN
through Cc and the pass device's capacitance, which takes an input error of the OTA). The error
widens the band that the rows judge, so the figures err on the safe side.

Dip detector against VOUT that never tripped
--------------------------------------------

The first dip detector compared the supply divider's tap (10/16 of VIN) with VFB, so that it
would trip when VIN fell to within about 0.12 V of VOUT. On the dips of ``vin_dip`` it never
tripped: the smallest VIN - VOUT during the dip was 0.128 to 0.227 V at 0.1 mA and at least
0.46 V at 5 mA (extracted core).

Cause: VOUT falls with VIN. While the gate lags a falling VIN the pass device turns off, and the
load pulls VOUT down as fast as VIN falls.

Fix: the detector compares the tap with REFSS, which equals VREF in regulation, is held by Css
through a dip and is zero while the lockout holds. It trips at VIN = 1.895 to 1.933 V over 11
mismatch samples (schematic).

Dip detector tail on nbias
--------------------------

With its tail biased from ``nbias``, the detector did not trip on the extracted core although
it did on the schematic.

Cause: the beta-multiplier's PMOS gate lags a fast VIN edge, and ``nbias`` fell from 0.92 to
0.735 V during the dip, which took the detector's tail current away when it was needed.

Fix: the tail is an NMOS with its gate on VREF, degenerated by 84 kOhm (about 2.7 uA at
typical), which does not depend on VIN.

Dip detector output too slow
----------------------------

With a 0.2 pF stretch capacitor charged from 2 uA, ``ready`` fell 105, 186 and 71 ns after VIN
crossed 1.92 V (typical, slow, fast), against a window of 116 ns at fast.

Fix: a 5 x 5 um MIM for the stretch, 4 um switches, and four resistor units instead of seven in
the tail's degeneration. The delay is 78, 143 and 55 ns. At slow VIN falls at 1.4 V/us, so its
window below 1.92 V is 314 ns.

Dip detector that could set the lockout again on restart
--------------------------------------------------------

While the lockout holds, REFSS is zero and the detector's pair has no current, so nothing held
its output. It could set the latch again as ``ready`` rose, and on a slowly falling VREF
``ready`` chattered.

Fix: the detector charges its stretch node only while ``hold`` is low, ``ready`` resets its
output, and a PMOS of a sixteenth of the mirror's unit holds the output high with no tail
current.

Dip detector trip 20 to 25 mV high
----------------------------------

The detector first tripped at 1.936 to 1.945 V, above the lockout's own falling threshold.

Cause: the on-resistance of the divider's switches pulls the 10/16 tap low, and the output
stage trips before the pair balances.

Fix: a pair of three fingers against two and a load of 5 um against 4 um.

Reference check that read present at 0.11 V
-------------------------------------------

With its NMOS at L = 0.5 um, the reference check read VREF as present down to 0.11 V
(schematic, typical).

Cause: the drain voltage lowers the threshold of a short device.

Fix: W = 80 um, L = 2 um. The rising threshold is 0.83 to 1.02 V and the hysteresis 248 to
363 mV over every corner and both temperature ends (extracted, 200 us ramps).

Reference check that read present without bias
----------------------------------------------

With VREF absent, the check first read "present" on a VIN ramp.

Cause: ``sense`` started at 0 V and is pulled up only by the bias mirror, which barely runs
while VREF is absent, because the bias-current check is gated by VREF.

Fix: a 10 x 10 um MIM from ``sense`` to VIN lifts it with VIN, so the check starts absent. At
16 x 16 um ``tracking_startup_settle`` took 17.8 us at slow; at 10 x 10 um it takes 16.5 us.

Soft-start switch at the pin end
--------------------------------

With the series switch between the VREF pin and Rss, the pin fell by 67 mV at release (typical,
schematic), although the driver brings Css's charge from VIN.

Cause: the pin had to charge the strip capacitance of Rss itself.

Fix: the switch sits at the Css end, so Rss stays charged to VREF while held and filters
``hold``'s edge. The pin moves by 7.5 mV at typical.

Soft-start resistor of 372 kOhm
-------------------------------

With Rss at 372 kOhm, start-up settled in 19.2 us at slow, 125 C (schematic).

Cause: Rss and Css close the last tens of millivolts of the driver's offset, and the time
constant was 7.4 us.

Fix: 186 kOhm, with which start-up settles in 12.0 to 14.4 us.

Soft-start offset mirror of 2 um2
---------------------------------

With the soft-start comparator's offset mirror at L = 1 um, the offset had a sigma of 11.5 mV
and its lowest of 30 samples was 13 mV (schematic), too close to zero for a driver that must
never push REFSS above VREF.

Fix: mirror devices of 32 and 64 um2, for a sigma of 4.4 mV around 41 mV (ss, -40 C) and 73 mV
(ff, 125 C).

Soft-start sense diode starting from off
----------------------------------------

Without a standing current, the diode on the REFSS side of the soft-start comparator started
from off and had to slew about 1 V when REFSS arrived, and REFSS passed VREF by 53 mV at ss,
-40 C (schematic).

Fix: an eighth of a bias unit keeps the diode conducting.

Soft-start driver at L = 0.5 um
-------------------------------

At ff, 125 C the driver's gate sits only 63 mV below VIN in regulation, and at L = 0.5 um its
leakage lifted REFSS 0.18 mV above VREF (schematic).

Fix: L = 1 um.

Soft-start driver ratio
-----------------------

A driver of 12 to one at a 1 uA comparator tail left the core's current below 90 % until
13.7 us at slow, -40 C (extracted), and a driver of 36 to one pushed REFSS 5.5 mV above VREF in
one mismatch sample.

Fix: 24 to one with a tail of 1.5 uA.

Operating points that fell back to an unsettled power-up
--------------------------------------------------------

With the dip detector and the reference check added, ``loop``, ``psrr`` and ``noise`` at slow,
-40 C printed failing figures (REFSS 1.03 mV below VREF), and ``core_start`` at fast, -40 C
read a dead core.

Cause: signoff's simulator mode failed its gmin and source stepping on these operating points,
and ngspice then takes the state after 10 us of a transient from zero. That is too short for
the soft-start's 186 kOhm and 20 pF, whose time constant is 3.7 us and which starts only after
``ready``. In ``core_start``, VIN was a PWL source, which the transient fallback holds at its
value at time zero, 0 V. Nodesets on the new nodes did not help.

Fix: every bench sets ngspice's fallback to a 60 us power-up (``optran 1 1 1 100n 60u 0``),
after which REFSS is within 0.03 mV of VREF, and ``core_start`` keeps VIN at vdd for its
operating point and turns it into the 10 us ramp with ``alter`` before the transient.

Line sweep of four minutes
--------------------------

The DC sweep of ``line`` (121 points) took 4 min 6 s for one run at typical, because signoff's
simulator mode solves every point from scratch, and points that fell back gave a spread of VOUT
from REFSS still settling.

Fix: as for ``regulation``, VIN ramps from 2.4 to 3.6 V over 1.2 ms and back at 5 mA. VOUT lags
each ramp by 100 to 230 uV, with opposite signs on the two ramps, so the bench takes the mean of
the two at each VIN as the static curve. The six runs take 14 s together. On the design before
the dip detector, the ramps read 70.5 to 74.3 dB where the DC sweep had read 73.5 to 75.8 dB, so
the ramp figure errs low.

VOUT rising on a VIN ramp with VREF absent
------------------------------------------

With VREF held at 0 V while VIN ramps from 0 to vdd in 10 us, the lockout held (``ready`` low)
but VOUT rose by 143 mV (typical), 178 mV (slow) and 102 mV (fast) at 0.1 mA, against the 50 mV
of ``vref_late_off`` (extracted core, ``signoff sim``).

Cause: below the PMOS threshold, near 1 V of VIN, nothing drives ``ready`` (it sat near 0.45
VIN) and the gate hold cannot conduct, while Cc holds the pass gate near VOUT, that is near
VSS. The pass device, 250 times the gate hold's W/L, conducts from about 1 V of VIN. When the
logic resolves near 1.4 V the gate is pulled up by about 1 V in 0.25 us, and Cc couples 6 % of
that step into VOUT.

Attempts, at slow and 0.1 mA unless named:

1. A 0.5 pF MIM from ``ready`` to VSS keeps ``ready`` low through that stretch: 95 mV.
2. With the gate hold 16 um wide in place of 4 um as well: 62 mV (typical 64 mV, fast 55 mV).
3. The gate hold 40 um wide: 67 mV, since its gate lifts ``ready`` through the capacitance.

Fix: an output discharge, a 50 um NMOS from VOUT to VSS on ``hold``, with a 1.8 pF MIM from
``hold`` to VIN so that ``hold`` follows VIN from the start. The NMOS threshold lies below the
pass device's, and the discharge also takes Cc's kick: 19 mV (slow), 29 mV (typical) and 37 mV
(fast). A 100 um discharge gave 32 mV at fast and 200 um 29 mV, as both devices sit near
threshold there; a 20 x 20 um capacitor on ``hold`` left 34 mV at typical.

Model's heavy-load operating point
----------------------------------

With the dip detector and the reference check in the core, the model bench failed at typical:
its OTA deck steps five gate voltages with ``alter``, and the heavy-load operating point after
the light-load one failed gmin stepping, source stepping and the transient fallback. The same
point in a deck of its own converged at once.

Fix: one deck for each gate voltage.

Model's mismatch copies past the time-out
-----------------------------------------

The model's 30 mismatch copies of the core, each with a servo on VFB, ran as one deck: 11.5 min
at fast, and at slow past signoff's time-out, which failed ``model_agreement``. One copy alone
takes about 1.3 s and five together 40 s. Alone, the copy of seed 4 at typical failed every
step of the operating-point ladder, whose transient fallback cannot follow the servo.

Fix: a deck for each copy, with the corner's seed plus the copy's index, and no servo: the
offset is where the gate current crosses zero on the line through its values at VREF - 4 mV
and VREF + 4 mV. The model bench took 283 s at typical (``signoff sim``, extracted core).

Power-up fallback with stepped supplies
---------------------------------------

With the power-up state's capacitors added, one ``regulation`` sample (slow, -40 C, sample 6)
read a dead bias (15 uA of ground current), and ``bias_start`` read 999 us at typical, -40 C,
where the same decks had passed before; on the design before them ``bias_start`` had read
999 us at fast, -40 C.

Cause: both operating points failed the ladder and fell back to ngspice's transient, which
starts the supplies at their full value and, in ``bias_start``, held the netlist's PWL VIN at
its value at time zero, 0 V. A transient from zero with VIN stepped in 10 ns starts the bias
in about 1 us on the same deck, so the dead state belongs to the fallback and not to the
circuit.

Fix: the transient benches' fallback ramps the supplies over its first 10 us
(``optran 1 1 1 100n 60u 10u``), after which the regulation sample reads 36.8 uA (signoff's
deck rerun with ngspice, extracted core), and
``bias_start`` keeps VIN at vdd for its operating point and turns it into its ramp with
``alter``, as ``core_start`` does. The small-signal benches (``loop``, ``psrr``, ``noise``,
``ota``) keep the supplies stepped: with them ramped, ``loop`` read a loop gain of -257 dB and
``ota`` no output current at slow, -40 C after the fallback, and stepped they read 59.2 deg
of phase margin at worst (slow) and 0.103 V of tail headroom.

Model's line sweep and servo at slow
------------------------------------

At slow, -40 C the model bench failed twice more. Its OTA deck with a servo on VFB failed to
converge at the noise point, and its DC sweep of VIN at 5 mA read 23 uA of ground current at
one point: where the ladder fell back to the transient, 9 of the 25 points lay off the others'
smooth curve (23 to 55 uA against about 40 uA, VOUT up to 1.4 mV off).

Fix: the OTA's offset is found, as for the mismatch copies, on the line through the gate
current at VREF - 4 mV and VREF + 4 mV, with no servo. The line curve comes from slow ramps of
VIN up and back, as in the ``line`` bench, less the first and last 50 mV, where the two ramps'
lags differ. The transistors' line regulation then reads 118 uV/V against the model's 122 uV/V
(slow; the model's line deck rerun alone with ngspice on the extracted core).

Fast VIN steps
--------------

With VIN stepped from 2.4 to 3.6 V and back in 1 us edges (``vin_step``), VOUT left its band
by 888 mV at typical, 5 mA, -40 C (``signoff sim signoff/olera.toml vin_step --corner
typical``, extracted core, on the design before this step). On the falling edge the gate must
fall with VIN, which takes Cc plus 0.2 pF of the pass device times dVIN/dt, 15.7 uA at typical
and 17.5 uA at slow, while the OTA sinks at most 13.9 uA at slow, -40 C, and only with its
pair fully steered. The bias mirror's gate lags VIN as well, so the OTA's sink falls during
the edge.

Attempts, all with ``vin_step``; the figure is the largest excursion:

1. Capacitors from VIN to the bias mirror's gate and to ``pcas`` (22 x 22 um each) and, at the
   gate, a common-gate NMOS fed by an 84 x 84 um capacitor from VIN for the falling edge and a
   PMOS with its source on an 84 x 84 um capacitor for the rising one, each passing its
   capacitor's current one to one: 196 to 217 mV at -40 C and 84 to 139 mV at 125 C (extracted
   core), and the core grew to 546 x 626 um.
2. An edge sensor of a capacitor and a diode for each direction, mirrored eight to one into
   the gate, each biased from its own mirror (nbias for one, the bias mirror's gate for the
   other): 59 to 142 mV (schematic, four cases). The two standing currents differed by 0.24 uA at typical,
   which moved VOUT by 2 to 5 mV, and each sensor's capacitor recharged through its 50 to 79 nA
   bias for tens of microseconds after an edge (C dV / I is about 35 us), so the next edge in
   the same direction found it unready.
3. One class-AB sensor: a capacitor from a node k to VSS, charged by a PMOS diode while VIN
   rises and discharged by a PMOS common gate into an NMOS diode while VIN falls, both at the
   standing current of a replica; outputs eight to one. With the common gate's well at VIN its
   body effect starved the replica to 22 nA at ss, -40 C and VIN 2.4 V (rejection at 1 MHz
   5.3 dB there, whatever the capacitor's size). With the wells on the sources: 42 to 53 mV
   (schematic, six cases). Drawn, it gave 219 mV at typical, 5 mA, -40 C and 48.8 deg of phase margin at
   fast, 125 C, 0.1 mA: the new capacitors had gone into the one row of capacitors, which set
   the core's width at 378 um, and every horizontal track ran out to the trunks beyond it
   (215 fF of wiring on the gate against 91 fF before); and the common gate's bias node r2,
   with 0.21 pF to VIN against 179 fF of wiring, did not follow VIN down.

Fix: the capacitors in rows no wider than the widest transistor row (core 201.5 x 587.0 um),
1.8 pF from VIN to r2, cascodes on the sensor's outputs (without them the outputs' conductance
took the loop's DC gain from 106.8 to 81.4 dB, typical, 0.1 mA, schematic), and about a quarter
of the sensor's current into the bias mirror's gate, since at slow, -40 C that gate still lagged
VIN and ``ncas`` fell by 0.15 V, which left the outputs' cascodes without headroom (181 mV with
a sixteenth). The sensor's PMOS diode and its outputs went from 2/1 to 4/2 um fingers: in weak
inversion the mismatch of the two standing currents had moved VOUT with a sigma of 3.13 mV
(60 seeds of the block alone), 1.95 mV after. ``vin_step_excursion`` is now 87.0 mV at worst;
the results are in ``doc/loop_analysis.rst``. The planned capacitors from VIN to the bias
mirror's gate and ``pcas`` stay, though with the sensor in place they are worth only 0.2 to
4.0 mV of the step (schematic, first cut).

Model's operating points with the edge injector
-----------------------------------------------

With the edge injector in the core, ``model_agreement`` failed at slow: first the model's
regulator deck read REFSS 1.634 mV below VREF, and with that fixed, the OTA at light load read
a Gm of -13.9 uS and an Rout of 90 kOhm (``signoff run signoff/olera.toml``, extracted core).
At slow, -40 C the operating-point ladder now fails on the extracted core (gmin and source
stepping) and ngspice falls back to a transient. Its end point has the right node voltages
(within 0.1 mV of a converged solution) but a held gate current 0.27 to 0.61 uA off, and under
signoff's simulator mode each point of a DC sweep is solved from scratch, so single points of
the OTA's gate-current sweeps jumped by that much (+303 nA among points near -250 nA). The
regulator's deck fell back with ngspice's default 10 us, too short for REFSS. The same fixture
with the schematic core converges after true gmin stepping, and without the injector at once;
the injector's outputs and its current into the bias mirror's gate each make dynamic gmin
stepping fail.

Fix: the model reads the OTA's gate currents in transients (two levels of VFB for the offset,
then a 200 us ramp of VFB and one of the held gate for Gm and Rout), which start from one
operating point and then integrate; every deck falls back over 60 us with the supplies
stepped; and the decks put 1 TOhm from every node to ground (``rshunt``), with which the ladder
converges on more of them. At typical the model's load step then reads -57.66 uV against the
transistors' -58.30 uV (``signoff sim``, extracted core).

Model's line file past its data
-------------------------------

One run of the model bench at typical failed with "regulator_line.txt: a value is not finite",
where the same deck had passed before (``signoff sim``, extracted core). ``wrdata`` writes a row
for every point of the plot's scale, 252 points of the linearized transient, while the two
vectors it was given hold the 121 points of the ramps, so the rows past them held whatever lay
in memory there; the model read only the first 121 rows but checked the whole file.

Fix: the deck makes VIN's 121 points the scale (``setscale vline``) and writes the mean of VOUT
against it, and the model checks that the file holds exactly as many rows as the deck printed.

Cc piece of the 1.2 V range pre-charged through 1 MOhm
------------------------------------------------------

The first Cc piece of the 1.2 V range was held at VOUT's potential through 1 MOhm while open,
so that it would be charged when switched in. The 6.4 pF against 1 MOhm put a 6.4 us pole into
every move of the pass gate in the 1.8 V range: after VIN fell 0.9 V in 5 us VOUT still stood
8 mV off, and the lowest light-load VOUT of one ``regulation`` sample fell to 1.7766 V
(``signoff sim``, typical, -40 C, core extracted).

Fix: while open, the plate is held by a switch at a node one VSG below VIN, a PMOS diode of the
pass device's length at a tenth of its current density at 0.1 mA, so it no longer hangs on the
loop.

Cc piece held at VIN
--------------------

With the open plate held at VIN, switching the piece in kicked the pass gate about 0.4 V toward
VIN, and VOUT bottomed at 1.043 V on the change to 1.2 V (``mode_change``, slow, -40 C,
0.1 mA, ``signoff sim``, core extracted), below the 1.05 V of ``mode_change_low``.

Fix: the plate is held near the gate's own light-load voltage (previous entry), 70 to 110 mV
above it.

Cc piece held at VOUT with its well on the plate
------------------------------------------------

A version held the open plate at VOUT and tied the transmission gate's PMOS well to the plate.
At the fast corner the pass gate lay far enough above the plate that the PMOS drain junction
to its well was forward biased, and VOUT regulated at 1.94 V in the 1.8 V range (fast corner,
core extracted).

Fix: the well is switched to the plate only while the piece is in (no body effect in the
1.2 V range, 2.75 kOhm at ss, -40 C and VIN 2.4 V for the 20/20 um pair), and to VIN while it
is out.

Phase margin of 42.7 deg in the 1.2 V range
-------------------------------------------

With the divider's bottom switch open and nothing else changed, VFB was VOUT seen through the
divider's upper 60 kOhm unit into the OTA's input and the wire load, a pole that had cost
nothing in the 1.8 V range, where it is shunted by the lower units. With the Cc piece in, the
1.2 V range's phase margin was 42.7 deg at fast, 125 C, 0.1 mA (``loop``, core extracted).

Fix: a transmission gate (5 um NMOS on range12, 5 um PMOS on range18 with its well on VOUT)
shorts the upper unit in the 1.2 V range; the phase margin there is now 52.2 deg at the same
point.

Bias-alive check of the 1.8 V range in the 1.2 V range
------------------------------------------------------

The benches and the model take the bias as alive above 25 uA of ground current, half the
1.8 V range's typical figure. In the 1.2 V range the divider draws no current, and the model's
regulator read 24.2 uA at slow, -40 C in the clean-clone ``signoff run`` of 2026-12-26
(core extracted), so the model bench stopped with "the bias is not alive"; the lowest operating-point ground current of the 1.2 V range's 30 ``regulation``
samples at slow, -40 C was 25.46 uA, within 0.5 uA of a false dead bias.

Fix: the check in the 1.2 V range is 15 uA, 10 uA lower, in every bench that runs that range
and in the model. A dead bias reads a few microamperes.

Change to 1.2 V without an output pull-down
-------------------------------------------

With SEL rising and nothing but the load and the divider to discharge the 200 pF, VFB started
0.6 V above REFSS, the OTA drove the gate to VIN, and once VOUT passed 1.2 V the gate had to
come back while VOUT kept falling: ``mode_change_low`` read 0.9147 V at typical, 0.1 mA, on a
scratch copy of this design with the pull-down left out (``signoff sim``, core extracted).

Fix: the ``pulldown`` block, in the 1.2 V range once the lockout releases, pulls VOUT down
through 2.4 kOhm until VOUT is an estimated 36 to 60 mV above VREF; ``mode_change_low`` is now 1.1782 V at
worst (fast, 0.1 mA).

Model's line without the divider's switch
-----------------------------------------

With the divider's bottom switch in place, the model's line regulation read 135.4 uV/V at
typical in the 1.8 V range against 207.9 uV/V for the transistors (``signoff sim``, model
bench, core extracted). The switch's gate is at VIN, so its on-resistance, in series with the
120 kOhm below VFB, fell from 68 to 50 Ohm over 2.4 to 3.6 V, and the ratio fell by 41 ppm a
volt; the model measured the divider at the corner's VIN alone.

Fix: the model reads the ratio with the switch gates at 2.4 and 3.6 V and adds
-(VREF + Vos) / beta^2 dbeta/dVIN to the line; it now reads 209.5 against 207.9 uV/V at typical.

Sense drain above VOUT at the largest load
------------------------------------------

In the first cut of ``limit`` the common-gate device was 25 um against a 1 um diode. The diode
on VOUT carries 0.6 to 1.0 uA and not the 2 uA planned, so at 5 mA the common-gate device ran at
twice the diode's current density and the sense drain sat 150 mV above VOUT (``function`` at
5 mA, typical, with probes on the drain; ``signoff sim``, core extracted). In dropout the sense
device then reads low, so the limit would have risen there.

Fix: the common-gate device is 50 um; the drain sits 60 to 90 mV above VOUT at 5 mA at every
corner.

Limit-loop margin at the first crossing
---------------------------------------

The first ``limit_loop`` took the margin at the first falling 0 dB crossing, as ``loop`` does.
With VOUT held near 1.7 V the main loop still holds the gate below its own crossover, so the
limit loop's gain is a few dB at low frequency, dips below 0 dB near 3 to 9 MHz and rises again
to cross a third time near 90 MHz. The first crossing read 156 to 170 deg and hid the margin of
the last one, 60.8 deg at typical, -40 C (``signoff sim``, core extracted).

Fix: the bench takes the margin at every crossing and reports the smallest.

Short bench start-up with mismatch
----------------------------------

The first ``short`` bench ramped VIN from 0 and shorted VOUT at 30 us. In one of 10 samples at
slow, 125 C, REFSS was still 1.09 mV below VREF at 28 to 30 us, so the bench reported the run as
not settled (9999 mA) though the limit worked (``signoff sim`` with 10 samples, core extracted).

Fix: the bench starts from the settled operating point (the optran fallback ramps the supplies
itself), as ``load_step`` does, and shorts VOUT at 10 us. A run takes about 11 s.

Limit reference knocked out by VIN
----------------------------------

The limit's reference amplifier was first compensated by a 1 pF Miller capacitor from its
output to rset. The PMOS that sets the reference then had its gate tied to ground through that
capacitor. On a sag from 3.6 to 2.0 V with 0.2 us edges (slow, 5 mA, -40 C) rset fell from
1.199 to 0.12 V, the limit held the pass current near the load's 5 mA for about 1 us, and VOUT
dipped to 0.291 V where it dipped to 0.478 V without the limit. After the lockout released,
rset took about 6.5 us to reach VREF, and ``en_rise_settle`` at slow, 5 mA rose from 7.2 to
8.3 us (``signoff sim`` of ``vin_sag`` and ``en_rise`` with the limit's nodes probed, and the
clean-clone ``signoff run`` of 2026-12-26, core extracted).

Fix: a 0.5 pF capacitor goes from the amplifier's output to VIN in place of the Miller
capacitor, so that the PMOS gate follows VIN, and the smaller capacitor slews faster. The sag
dips to 0.4773 V and ``en_rise`` settles in 7.18 us at the same point, and the reference loop
keeps at least 71 deg. A slew-help NMOS from the output, gated by VREF against rset, was tried
with 1 and 3 pF: with 3 pF it stalled once rset reached VREF less its threshold (9.65 us), and
with 1 pF the operating-point ladder failed in one ``regulation`` sample (typical, 1.2 V range,
-40 C, sample 13), whose transient fallback then read -46.7 uA of ground current and the bias as
dead.
