Design review
=============

These tables keep the faults found in OLERA's plan before design, in a second reading of it,
while the first circuit was built, and in a review of the first circuit. Each has its failing
case, its severity, the fix, and the bench, run or fault that now covers it. The first three
tables give the result seen when each finding was closed, from ``signoff run
signoff/olera.toml`` on the schematic. The fourth table's results are from ``signoff run
signoff/olera.toml`` with the core drawn and extracted (pass device, Miller branch and divider
stay schematic), and from ``signoff run signoff/core.toml`` for the core alone. The last two
tables keep the review of the signed-off regulator and of the plan beyond the specification,
with results from the same runs of the present design.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 8 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, result seen
   * - 1
     - Light-load phase margin at 125 C
     - ``loop`` at 0.1 mA and 125 C. The pass device's gm is at most I/(n UT), so the output
       pole sits near 1.3 MHz, and a large Cc with a fast OTA put the crossover above it.
     - serious
     - The crossover beta Gm / (2 pi Cc) is kept below the light-load output pole, and Rz puts
       a left-half-plane zero just above it (Cc 17.7 pF, Rz 4.9 kOhm). ``doc/loop_analysis.rst``
       derives both.
     - ``phase_margin`` at 0.1 and 5 mA, -40, 27 and 125 C, every corner: 66.4 deg at worst
       (fast, 0.1 mA, 125 C).
   * - 2
     - Start-up wind-up of the OTA
     - ``startup`` at fast, 125 C: the loop pulls the gate to ground while VOUT follows VIN,
       and VOUT overshoots when the OTA has to pull the gate back.
     - serious
     - ``ready`` from the bias holds the gate at VIN and the soft-start capacitor at zero. After
       ``ready`` the OTA follows the soft-start's exponential.
     - ``startup_peak`` 1.8003 V and ``startup_settle`` 16.3 us at worst; ``en_rise_peak``
       1.8001 V and ``en_rise_settle`` 11.6 us; ``recovery_peak`` 1.832 V and
       ``recovery_settle`` 0 us (VOUT never leaves the 2 % band).
   * - 3
     - OTA slew current at ss and -40 C
     - ``startup`` at the slow corner. The tail follows the PTAT bias, and a large Cc would
       take most of the OTA's current while VIN ramps.
     - serious
     - Cc stays near 18 pF. ``startup`` and ``load_step`` print the OTA's peak output current
       against 3 times its tail current.
     - Slow corner: 8.9 of 15.7 uA in ``load_step``, 12.0 of 16.2 uA in ``startup``
       (``doc/loop_analysis.rst``).
   * - 4
     - An ideal load sink drives an unpowered VOUT far below ground
     - Any bench that starts from VIN = 0 or with EN low.
     - serious
     - The bench load is I tanh(VOUT / 0.2 V), which carries no current at VOUT = 0, and every
       bench from zero prints a failing figure below -0.3 V.
     - ``disabled`` holds EN low with 0.1 and 5 mA loads: ``disabled_vout`` 0 V at worst, and
       at the fast corner 0.006 uA of sink current and 0.016 uA from VIN.
   * - 5
     - Start-up and current checks can pass a dead bias
     - ``bias_start`` with a start-up leg that never fires read 0 us against a settled value
       of zero.
     - serious
     - ``bias_start`` compares with a forced-live operating point at the same corner and prints
       999 us when the current never arrives. Every bench checks the OTA tail current first.
     - ``bias_start`` 6.8 us at worst. The fault ``no_startup_leg`` is caught at two of three corners,
       999 us at slow.
   * - 6
     - CI time did not follow from the plan's numbers
     - 228 simulations, 180 of them ``regulation`` samples, at up to 60 s each.
     - moderate
     - ``regulation`` is an ``.op`` and a ``.dc`` sweep. The pass device is one instance with
       fingers.
     - Whole run 5 min 9 s on 8 cores, one ``regulation`` sample 9 to 16 s, one ``load_step``
       run 4 s.
   * - 7
     - Rejection at 1 MHz far below the stretch row
     - ``psrr`` at 1 mA: at 1 MHz Cc ties the gate to VOUT, so the ripple appears across the
       pass device's gate and source.
     - moderate (stretch)
     - None yet. A VIN-referred path into the gate is the way to improve it.
     - ``psrr_1mhz`` printed and missed: 3.9 dB at worst (slow), against 20 dB.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 8 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, result seen
   * - 8
     - A VIN ramp slower than 10 us winds up the OTA
     - Fast, 125 C, 0.1 mA, VIN 0 to 3.3 V in 66 us. With ``ready`` at half the bias current
       only, the soft-start ends before VIN can carry 1.8 V. With the supply input of the
       ``ready`` gate tied off in a scratch copy, ``startup_ramp`` gave 1.874 V at 66 us
       against 1.806 V in the circuit as it is.
     - serious
     - ``ready`` also waits for a supply comparator in ``bias``, which compares a divided VIN
       with VREF and releases near 1.9 to 2.05 V.
     - ``slow_ramp_peak`` at 30 us, 66 us and 1 ms ramps, every corner: 1.816 V at worst
       (fast, 30 us).
   * - 9
     - The VOUT rows can pass without the extracted core
     - ``regulation`` runs on the schematic only, so a shift from the drawn mirrors is never
       seen.
     - serious
     - Once ``core`` is drawn, ``regulation`` runs its 180 samples on the extracted core with
       mismatch.
     - Not built yet, listed in ``signoff/pending`` as ``extracted_regulation``.
   * - 10
     - The input pair at gm/ID 8 leaves the tail no headroom
     - ss, -40 C: at gm/ID 8 the pair needs VGS 1.14 V (nfet_ss table, L = 4), which leaves
       the tail 0.06 V under a 1.2 V input.
     - serious
     - The pair runs in weak inversion at 0.1 uA/um (VGS 0.93 V at ss), and the tail units are
       twice as wide (0.5 uA/um) for a lower VDSAT.
     - ``tail_headroom`` (VDS above VDSAT of the tail): 72 mV at worst (slow).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 8 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, result seen
   * - 11
     - Gain margin of 4 dB at 5 mA, hidden by a voltage-only loop measurement
     - ``loop`` at 5 mA, every corner. Above the zero the loop gain flattens at
       beta Gm Rz, which was above 0 dB with Rz = 10 kOhm, so the crossover moved to where the
       OTA's excess phase is large. The voltage injection alone also showed a false second
       crossover above 15 MHz.
     - serious
     - ``loop`` combines a voltage and a current injection and counts its crossovers. Cc rose
       from 12 to 17.7 pF and Rz fell to 4.9 kOhm, which puts beta Gm Rz at -4.3 dB.
     - ``gain_margin`` at 0.1 and 5 mA, -40, 27 and 125 C, every corner: 12.2 dB at worst.
   * - 12
     - The OTA tail was below VDSAT at the fast corner
     - ``function`` at fast: VDS 0.34 V against a VDSAT 4 mV higher, with units of 1 uA/um.
     - moderate
     - Tail and bias units widened to W = 4 um at 2 uA.
     - ``tail_headroom``: 82 mV at fast.

Review of the first circuit
---------------------------

Findings 13 to 22 are the review's findings 8 to 17, in its order. Each row that was added for
one of them was first shown failing on a scratch copy with the fault in place; that case is
given under "failing case".

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 8 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, result seen
   * - 13
     - The undervoltage comparator chattered, because the soft-start reset drew 11 uA from
       VREF through Rss and lowered the reference while ``ready`` was low
     - Typical, 1 mA, VIN held at 1.86 to 1.92 V: ``ready`` changed 123 to 53 times in 110 us.
       With the old soft-start in a scratch copy, ``uvlo`` saw 71 changes up and 79 down
       (99 V printed), ``uvlo_park`` 84, 66, 52 and 36 changes at 1.86, 1.88, 1.90 and
       1.92 V, and ``vref_held`` 9896 nA at slow. With the hysteresis switch's gate tied to VIN,
       ``uvlo_hysteresis`` read 1.49 mV. With 10 MOhm from REFSS to ground, ``vref_settled``
       read 118.7 nA.
     - serious
     - A PMOS series switch in its own well tied to VREF opens Rss from VREF while ``hold``
       is high. It is 160 um wide, because at ss and -40 C its VSG is only 1.2 V.
     - ``uvlo_rise`` (at most 2.05 V) and ``uvlo_hysteresis`` (at least 20 mV), 30 samples at
       every corner and both temperature ends; ``uvlo_park``: 0 changes at every level and
       corner; ``vref_held`` 0.054 nA and ``vref_settled`` 0.57 nA at worst (fast); ``uvlo_rise`` 1.955
       to 1.992 V and ``uvlo_hysteresis`` 32.9 to 39.5 mV over the 180 samples.
   * - 14
     - ``disabled_vout`` could not fail
     - EN inverter inputs tied to VIN in a scratch copy: VOUT stayed at 1.800 V while the row
       read 0 V. The new rows read 1800.4 mV and 5069640 nA on that copy.
     - serious
     - The end of the EN-low run is judged: VOUT and the VIN current over its last 5 us.
     - ``disabled_off_vout`` (at most 50 mV): 0.014 mV; ``disabled_supply`` (at most 1 uA):
       20.0 nA at worst (fast, 125 C). ``disabled_vout`` stays to show that the bench load
       never drives VOUT below -0.3 V.
   * - 15
     - ``recovery_settle`` did not test recovery from dropout
     - VIN 2.1 V at 5 mA is still in regulation, so the row read 0 us.
     - moderate
     - ``vin_recovery`` now looks for real dropout with ``ready`` high. At 5 mA the lockout
       asserts at 1.935 to 1.939 V while the gate is still at 0.40 to 0.61 V (``make modes``),
       above its floor of 0.01 to 0.08 V, so the state is unreachable at every corner and both ends, and the
       recovery rows were removed. With one supply-divider unit removed in a scratch copy the
       threshold falls to about 1.82 V and recovery settles in 2.3 to 4.0 us with peaks of
       1.892 to 1.894 V. A brown-out carries recovery: with the soft-start reset held off in a
       scratch copy, ``brownout_settle`` read 999 us.
     - ``brownout_settle`` (at most 20 us): 5.0 us; ``brownout_peak`` (at most 1.9 V):
       1.8004 V, both loads and every corner; ``make modes`` records ``vin_recovery``.
   * - 16
     - Benches printed margins from a failed operating point
     - ``loop`` at slow, 125 C, VIN 2.1 V, 0.1 mA fell back to a transient operating point at
       VOUT 1.7511 V and printed 75.9 degrees. The case did not recur on the present circuit,
       so scratch copies were broken instead: a long divider unit (VOUT 1.8533 V), 50 MOhm
       from REFSS to ground (REFSS 2.40 mV low) and an eight times wider bias diode (ground
       current 20.6 uA). Each gave failing figures in every guarded bench.
     - moderate
     - ``loop``, ``psrr``, ``noise``, ``quiescent`` and ``load_step`` print failing figures
       unless VOUT is within 36 mV of 1.8 V, REFSS within 1 mV of VREF and the ground current
       at least 25 uA.
     - Every row of these benches met in the run above.
   * - 17
     - The OTA's comments overstated B, its output current and its output resistance
     - Typical: B = 2.81, not 3; output current 21.5 uA, not 24 uA; 88.0 and 132.7 MOhm on the
       two sides, 51.2 MOhm together (tail units of W = 4 um). The textbook's gm ro ro reads 23 and 27 % low without
       the cascodes' body effect.
     - minor
     - ``ota``, an open-loop bench of the OTA's schematic, prints Gm, Rout, gain, the Gm corner,
       B, the output currents and the tail's headroom. Comments and
       ``doc/loop_analysis.rst`` follow it. With the tail at L = 1 um in a scratch copy,
       ``tail_headroom`` read 0.0087, 0.0295 and -0.0158 V.
     - ``tail_headroom`` (at least 0.05 V) moved to ``ota.tail_margin_v``: 0.103 V at worst
       (slow, -40 C), after the tail units were widened for the passives crossing.
   * - 18
     - The load step had 14 mV of margin at slow and 125 C
     - ``load_step`` at slow, 125 C: 136.0 mV of overshoot against 150 mV.
     - moderate
     - Cc 12.9 pF (80 x 80 um), Rz 4.42 kOhm and a 1 mm pass device. A smaller pass device, the
       plan's second lever, made it worse (``doc/failures.rst``).
     - ``overshoot`` 113.5 mV and ``undershoot`` 103.0 mV at worst (slow, 125 C), with the
       extracted core; phase margin 50.8 deg at worst (fast, 0.1 mA, 125 C).
   * - 19
     - Start-up took 20.8 us with the reference rising with VIN
     - ``startup`` with VREF ramped from 0 to 1.2 V in the same 10 us, ss and -40 C. The project
       row ``tracking_startup_settle`` read 20.79 us with the four-segment soft-start.
     - moderate
     - Rss of 25 kOhm in place of 100 kOhm, with the wider series switch of finding 13.
     - ``tracking_startup_settle`` (at most 20 us): 14.1 us at worst (slow);
       ``make crossings`` runs the case at the crossings.
   * - 20
     - Extraction removes what the rows read
     - The benches read the OTA tail through ``@m`` device probes, ``bias_start`` ran ``bias``
       alone, and ``loop`` printed device gm. On the extracted core every such bench stopped
       with an ngspice error.
     - serious
     - Every bench of the regulator proves the bias alive from its ground current (at least
       25 uA, where a dead bias leaves the divider's 10 uA), ``tail_headroom`` and the device
       figures come from the OTA's schematic bench, ``bias_start`` times the bias current of
       the drawn core from the voltage across its resistor, and ``core_start`` drives the
       drawn core in the regulator's loads.
     - Every row ran on the extracted core. ``bias_start`` 6.4 us and ``core_start`` 9.9 us
       at worst (slow); the fault ``no_startup_leg`` (with the layout redrawn from the patched
       netlist) is caught by ``bias_start`` at 999 us.
   * - 21
     - The res_high_po widths were not the kit's
     - Every resistor was w = 1 or 0.7 um, which Magic's DRC and LVS accept as the generic
       device.
     - moderate
     - Every resistor moved to 1.41 or 0.69 um, with lengths set for the same resistance at
       typical.
     - ``tests/test_cells.py`` checks every res_high_po width and every MOS's junction areas;
       the first-cut divider fails it.
   * - 22
     - The CI budget counted only the locked rows
     - Project rows, faults, 180 threshold samples and an extracted core come on top of the
       228 locked simulations.
     - moderate
     - One extracted ``regulation`` sample (3.8 s against 1.3 s on the schematic) and one
       threshold sample (about 3.5 s with its 100 ns step cap) were timed before the rows
       were added.
     - ``signoff run signoff/olera.toml --release`` took 18 min 27 s on 8 cores (the model
       bench is the longest single run, about 2 min a corner), ``signoff/core.toml`` 12 s. The
       whole ``.ci/run`` on a clean clone took 23 min 48 s on 8 cores.

Review of the signed-off regulator
----------------------------------

Findings 23 to 29 are the review's findings 18 to 24 and 30 to 35 its findings 25 to 30, in
its order; 33 and 34, the findings on the 1.2 V range, are in the next table. Each new row was first shown failing, either on a scratch copy
of the signed-off design (core drawn and extracted, with the new bench) or, where the signed-off
design had no such part, on a scratch copy of this design with the fault named; that case is
given under "failing case". Results are from ``signoff run signoff/olera.toml`` and
``signoff run signoff/core.toml`` on 2026-12-25 with the core drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 8 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, result seen
   * - 23
     - A short VIN dip gets past the lockout and VOUT overshoots
     - VIN from 3.6 V to 1.7 V in 0.5 us, 50 ns there, back in 0.5 us: ``ready`` stays high,
       VOUT sags to 1.32 V and then peaks at 2.091 V at fast, 0.1 mA, since the gate is still
       low when VIN returns. The new row ``vin_dip_peak`` fails on the signed-off design.
     - serious
     - A dip detector compares a tap of VIN with REFSS (VIN within about 0.12 V of VOUT) and
       pulls the undervoltage comparator's output low, so the lockout itself holds the gate at
       VIN, resets Css and restarts only above the rising threshold. A stretch capacitor holds
       the trip through the dip's edge. No clamp of the gate (finding 31).
     - ``vin_dip_peak`` (dwells of 0, 50 ns, 200 ns and 1 us, both loads, every corner, at
       most 1.9 V): 1.8088 V at worst (fast, 0.1 mA, no dwell).
   * - 24
     - With VREF absent, the lockout releases and VOUT drifts
     - VIN 0 to vdd in 10 us with EN following and VREF at 0 V until 40 us: ``ready`` rises at
       every corner and VOUT drifts. On a scratch copy of the signed-off design ``vref_late``
       reads 999 mV, 99 V and 999 us at every corner (peak and settling are not judged when
       ``ready`` rose before VREF), so its three rows fail. On this design with the reference
       check's degeneration four times longer, so that the check never sees VREF, the
       settling reads 30 us (never settled) at every corner.
     - serious (error case)
     - A reference check: VREF drives a wide NMOS against 0.5 uA from the bias mirror, so
       VREF counts as present above a gate-source voltage and not a share of VREF itself, with
       degeneration that is shorted once present (248 to 363 mV of hysteresis, finding 35).
       Absent, it pulls the comparator's output low. Below the PMOS threshold the logic is
       kept in its lockout state by capacitors on ``ready`` and ``hold``, the gate hold is
       16 um wide, and a 50 um NMOS discharges VOUT while ``hold`` is high
       (``doc/failures.rst``).
     - ``vref_late_off`` (at most 50 mV until VREF arrives): 37.2 mV at worst (fast, 0.1 mA); ``vref_late_peak``
       (at most 1.9 V): 1.8097 V; ``vref_late_settle`` (at most 20 us): 7.19 us (slow, 5 mA).
   * - 25
     - ``core_start`` printed the time of a 5 ns current spike
     - slow, -40 C: 8.38 us, a 29.8 uA spike on the ``ready`` edge, where the core's current
       first holds 90 % of its live value at 11.41 us.
     - moderate
     - The bench judges the current averaged over 100 ns and prints the window's middle; the
       dip after the first crossing is the OTA's share, which follows REFSS
       (``doc/failures.rst``).
     - ``core_start`` (at most 12 us): 8.45 us at worst (slow, 125 C).
   * - 26
     - Fast VIN steps inside the range pull VOUT far out of its band
     - On a scratch copy of the design before this row (core drawn and extracted) the new row
       ``vin_step_excursion`` (VIN 2.4 to 3.6 V and back with 1 us edges) reads 888 mV at
       typical and 704 mV at fast (5 mA, -40 C): on the falling edge the gate has to move
       13.1 pF by 1.2 V in 1 us, 15.7 uA at typical, more than the OTA sinks at slow, -40 C,
       and the bias mirror's gate lags VIN, so the OTA's sink falls as well.
     - serious for a product
     - An edge injector (``cells/edge.spice``): a class-AB sensor of dVIN/dt on 1.37 pF to
       VSS, mirrored eight to one into the gate through cascodes, and a quarter of its current
       into the bias mirror's gate; 0.98 pF from VIN to the bias mirror's gate and to ``pcas``.
       Three attempts before it are in ``doc/failures.rst``. The rejection at 1 MHz rises with
       it (``doc/loop_analysis.rst``).
     - ``vin_step_excursion`` (0.1 and 5 mA, every corner, both temperature ends, at most
       150 mV): 87.0 mV at worst (slow, 0.1 mA, -40 C). ``psrr_1mhz``: 5.94 dB at worst
       (slow, -40 C), 12.35 dB at best, against 3.66 and 6.50 dB before.
   * - 27
     - The soft-start's release pulled the VREF pin down
     - On a scratch copy of the signed-off design the new row ``vref_startup_excursion`` reads
       285 mV (typical), 398 mV (slow) and 364 mV (fast), against 100 mV.
     - moderate
     - Css is charged from VIN by a driver of 24 to one, which a comparator of REFSS against
       VREF tapers off at its offset; the pin gives Css only its last tens of millivolts,
       through Rss of 186 kOhm, with the series switch at the Css end.
     - ``vref_startup_excursion`` (VIN ramps of 30 us, 66 us and 1 ms, every corner):
       23.5 mV at worst (fast, 1 ms ramp). ``vref_held`` and ``vref_settled`` kept: 0.003 nA and 0.44 nA at worst.
   * - 28
     - ``make sim`` failed on a fresh clone
     - ``make sim`` right after a clone: "there is no file build/layout/core.gds".
     - serious (first use)
     - ``sim`` depends on ``layout``; ``.ci/run`` runs ``make sim`` before ``make check`` on
       its clean clone.
     - ``.ci/run`` on a clean clone with an empty HOME on 2026-12-25: ``make sim`` passed
       before ``make check``, and both configurations ended in SIGNOFF PASS.
   * - 29
     - The 1 MHz rejection ran at one temperature a corner
     - slow, 125 C gave 3.75 dB where the README printed 4.1 dB (slow, -40 C).
     - minor (stretch row)
     - The locked stretch rows ``psrr_1mhz`` and ``noise`` run at both temperature ends.
     - ``psrr_1mhz``, printed and missed (``signoff/pending``): 3.7 dB at slow, 125 C (6.5 dB at best); ``noise``:
       39.6 uVrms at worst (slow, 125 C).

The CI time of this step: ``regulation`` ran one DC sweep of 50 points, each solved from
scratch under signoff's simulator mode (34.4 s for one run at typical with ``signoff sim``); it
now runs one operating point and slow VIN ramps at each load (3.6 s). With the new rows,
``signoff run signoff/olera.toml`` took 13 min 36 s on 8 cores, and the whole ``.ci/run`` on a
clean clone 13 min 57 s, against 23 min 48 s for the signed-off design. The model bench is now
the longest single run (8.5 min at slow, one deck a mismatch copy).

With the edge injector, the whole ``.ci/run`` on a clean clone took 12 min 33 s on 8 cores
(2026-12-25, SIGNOFF PASS on both configurations); the model bench at slow, now reading the OTA
in transients, takes 6 min 40 s alone with ``signoff sim``.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 8 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, result seen
   * - 30
     - A capacitor from VIN to the gate costs the phase margin, and more tail current cannot
       replace it
     - On a scratch copy of this design with a plain 56 x 56 um MIM (Cc/2) from VIN to the gate
       in ``loop``, the phase margin at fast, 125 C, 0.1 mA reads 39.2 deg and the gain margin
       at fast, 125 C, 5 mA 7.9 dB, so ``phase_margin`` and ``gain_margin`` fail (core drawn
       and extracted).
     - serious
     - No capacitor from VIN to the gate. The gate's edge current comes from the injector's
       mirrors, whose current depends on dVIN/dt and not on the gate's voltage; capacitors to
       VIN only on the pure bias nodes (finding 26).
     - ``phase_margin``: 50.3 deg at worst (fast, 0.1 mA, 125 C), against 50.0 deg before the
       injector; ``gain_margin``: 12.8 dB at worst. ``vin_step_excursion`` at slow, -40 C:
       73.4 mV at 5 mA.
   * - 31
     - A clamp of the gate set 60 mV above 1.8 V acts inside every load step
     - ``load_step``, 5 to 0.1 mA: the overshoot is 86 to 118.5 mV, so such a clamp fires at
       every corner and turns the overshoot into about 200 mV of undershoot.
     - serious
     - No clamp of the gate is built; a dip is caught by the lockout (finding 23).
     - ``undershoot`` and ``overshoot`` (at most 150 mV): 103.3 and 113.5 mV at worst (slow,
       125 C). Over 30 mismatch samples at slow, 125 C (``signoff sim signoff/olera.toml
       load_step --corner slow --samples 30 --at temp=125``, extracted core) the overshoot is at
       most 119.0 mV and the undershoot 107.0 mV, against 120.3 and 108.6 mV on the design
       before the edge injector and 118.5 mV for the signed-off design.
   * - 32
     - A dip detector that resets only the soft-start cycles the output inside the lockout's
       band
     - On a scratch copy of this design with the detector's output on REFSS and not on the
       comparator (``xmn44 REFSS dip VSS VSS``), ``uvlo_park`` counts 2 at slow, sample 6, at
       both loads.
     - serious
     - The detector pulls the comparator's output low and so sets the lockout, whose restart
       waits for the rising threshold.
     - ``uvlo_park`` (10 samples at typical, slow and fast, both loads, counting soft-start
       resets with ``ready`` high as well as ``ready`` changes, at most one): 1 in every sample.
   * - 33
     - The change from 1.8 to 1.2 V winds the gate up to VIN and undershoots
     - On a scratch copy of this design without the output pull-down, ``mode_change_low``
       reads 0.9147 V at typical, 0.1 mA (SEL rising with a 100 ns edge through 10 kOhm):
       VFB starts 0.6 V above REFSS, the OTA drives the gate to VIN and only the load and the
       divider discharge the 200 pF. With the Cc piece's plate held at VSS while open, the
       piece kicks the gate on the change and ``mode_change_peak`` reads 2.1402 V (typical,
       0.1 mA); held at VIN, VOUT bottomed at 1.043 V (slow, 0.1 mA).
     - serious
     - The regulator pulls VOUT down and does not wait: in the 1.2 V range a comparator of
       VOUT against VREF, tripping an estimated 36 to 60 mV above VREF, drives an NMOS and 2.4 kOhm from
       VOUT (0.75 mA at 1.8 V). The piece is held while open at a node one VSG below VIN, near
       the gate's own light-load voltage. The change back to 1.8 V is a Miller slew.
     - ``mode_change_low`` (at least 1.05 V), ``mode_change_peak`` (at most 1.9 V) and
       ``mode_change_settle`` (at most 20 us), 0.1 and 5 mA, every corner: 1.1782 V (fast,
       0.1 mA), 1.8098 V (fast, 0.1 mA) and 1.28 us (slow, 0.1 mA) at worst (``signoff run`` of
       2026-12-26, core extracted).
   * - 34
     - Excursion rows scaled to 100 mV in the 1.2 V range cannot be met by the same loop
     - The 1.2 V load step at slow, 125 C overshoots by 110.8 mV (``load_step``, core
       extracted), since the load change, the 200 pF and the crossover stay where they are
       in the 1.8 V range (1.5 Cc and Rz / 1.5 with the feedback factor of 1).
     - moderate
     - ``undershoot12`` and ``overshoot12`` keep the specification's 150 mV; the stretch rows
       ``undershoot12_scaled`` and ``overshoot12_scaled`` print them against 100 mV, and
       ``overshoot12_scaled`` stands in ``signoff/pending``. On a scratch copy with the piece
       sized for 5 Cc in place of 0.5 Cc (MIM 566 x 56.6 um, resistor 3.53 um long) both rows
       fail at slow, 125 C (175.1 and 201.3 mV).
     - ``undershoot12`` and ``overshoot12`` (every corner, both temperature ends, at most
       150 mV): 95.6 and 110.8 mV at worst (slow, 125 C; ``signoff run`` of 2026-12-26, core
       extracted). ``overshoot12_scaled``, printed and
       missed (``signoff/pending``), and ``undershoot12_scaled``, met at 95.6 mV.
   * - 35
     - A reference check without hysteresis chatters on a slow reference
     - On a scratch copy of this design with the check's degeneration never shorted and the
       soft-start of the signed-off design, which charges Css from the pin,
       ``vref_ramp_ready`` counts 1097 ``ready`` changes (fast, 1 ms ramp) and 205 (typical).
       With the hysteresis in place and the same soft-start it counts 1. On this design the
       pin moves by at most 25 mV at release, so the row guards the hysteresis.
     - moderate
     - 248 to 363 mV of hysteresis in the check (finding 24).
     - ``vref_ramp_ready`` (VREF ramps of 100 us and 1 ms, every corner, at most one change):
       1 in every run.

Rows of the 1.2 V range and their failing cases
-----------------------------------------------

Each row of the 1.2 V range was first run on a scratch copy of this design with one slip, and
kept once it failed there. The runs are ``signoff sim signoff/olera.toml BENCH`` at the corner
named, with SEL high where the row runs so, on the extracted core; where the slip changed the
core, the copy's core was drawn again.

.. list-table::
   :header-rows: 1
   :widths: 22 40 12 26

   * - row
     - slip on the scratch copy
     - corner
     - figure on the copy
   * - ``function12``
     - the select's first inverter on VSS, so the range never leaves 1.8 V
     - typical
     - 1.8000 V
   * - ``vout12_high``
     - the same
     - typical, 2 samples
     - 1.8072 V
   * - ``vout12_low``
     - the piece's hold switch on range18, so the held diode feeds the gate in the 1.2 V range
     - typical, 2 samples
     - 1.1277 V
   * - ``pulldown_idle``
     - the pull-down's mirror one to one
     - typical, 30 samples
     - above 0.3 V in 37 of 60 runs
   * - ``phase_margin12``
     - the divider's bypass of the upper unit left out
     - fast
     - 42.73 deg
   * - ``gain_margin12``
     - the Cc piece left out
     - typical
     - 8.50 dB
   * - ``undershoot12``, ``overshoot12``, and the stretch rows ``undershoot12_scaled`` and
       ``overshoot12_scaled``
     - the piece sized for 5 Cc in place of 0.5 Cc (MIM 566 x 56.6 um, resistor 3.53 um long)
     - slow
     - 175.1 and 201.3 mV
   * - ``startup12_peak``, ``startup12_settle``
     - the select's first inverter on VSS
     - typical
     - 1.8075 V, 40 us (never within 2 % of 1.2 V)
   * - ``line_rejection12``
     - the same
     - typical
     - 0 dB (VOUT not within 2 % of 1.2 V)
   * - ``ground_current12``
     - the pull-down's mirror reversed, four to one, so it trips below VREF
     - typical
     - 457.1 uA
   * - ``noise12`` (stretch)
     - the select's first inverter on VSS
     - typical
     - 99999 uVrms (VOUT not within 2 % of 1.2 V)
   * - ``model_agreement12``
     - the model's divider measured with its switches in the 1.8 V position in either range
     - typical
     - not measured: the model bench stops, its regulator's VOUT 1.2002 V against 1.8000 V
   * - ``mode_change_low``
     - the output pull-down left out
     - typical, 0.1 mA
     - 0.9147 V
   * - ``mode_change_peak``
     - the piece's plate held at VSS while open
     - typical, 0.1 mA
     - 2.1402 V
   * - ``mode_change_settle``
     - the select's first inverter on VSS
     - typical
     - 40 us (never within 2 % of 1.2 V)
   * - ``sel_start_settle``
     - the same
     - typical, SEL ending high
     - 33 us
   * - ``sel_disabled_supply``
     - the pull-down's comparator enabled with EN low (both enable gates on VIN)
     - fast, 125 C
     - 1018.6 nA
   * - ``sel_disabled_settle``
     - the select's first inverter on VSS
     - typical
     - 999 us (a start above 1.267 V)

The planted fault ``divider_switch_inverted`` (the divider's bottom switch on range12) is
caught by ``function12``, which reads 1.2849 V at slow; at typical and fast the same slip reads
1.2071 and 1.2078 V, inside the band.

One ``regulation`` run of the 1.2 V range took 6.8 s on average (2.4 to 11.8 s, from the run
folders' file times) in the clean-clone run, so its 180 mismatch runs (30 samples at both
temperature ends of three corners) cost about 20 CPU minutes;
both ends stay, because the lowest sample lies at 125 C at typical and fast but at -40 C at
slow, and the highest at -40 C at typical and fast but at 125 C at slow. With the rows of the 1.2 V range the whole ``.ci/run`` on a clean clone took 23 min 41 s
and, in a second run with the same figures, 20 min 52 s on 8 cores (2026-12-26, SIGNOFF PASS on
both configurations), against 12 min 33 s before. The
model's runs in the 1.2 V range take 160 to 304 s each and come first among the project's rows,
so that they overlap the rest.

Review of the supply-transient repairs and of the plan for protection
---------------------------------------------------------------------

Findings 36 to 41 are the review's findings 31, 34, 35, 37, 38 and 41. Its findings 32, 33, 36,
39 and 40 (VIN steps with 0.5 us edges, recovery from dropout, the records rerun, an adaptive
OTA tail and the injector's gain) are not closed here; ``make modes`` records the fast edges
(``doc/mode_runs.txt``). Each new row was first shown failing, on a scratch copy of this design
with ``limit`` emptied (the design before the limit, with the new benches) or with the slip
named, in ``signoff sim`` runs on 2026-12-26 with the core extracted. Results are from the
clean-clone ``signoff run signoff/olera.toml`` of 2026-12-26 with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 3 22 25 8 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by, result seen
   * - 36
     - Releasing a short puts VIN on VOUT
     - Without the limit a 1 Ohm short at 1 mA carries 65.0 mA (slow, 125 C) to 219.5 mA (fast,
       -40 C), and after the release VOUT peaks at 3.3458 V (fast, 125 C) and 2.9735 V
       (typical, 125 C), 2.8865 V in the 1.2 V range, so ``short_current``,
       ``short_release_peak`` and their rows of the 1.2 V range fail. The settling rows pass
       there (0.44 to 1.86 us) and fail at a 1 uA load, below the range, where the overshoot
       decays through the divider alone: 20.66 us (typical, 125 C) and 29.9 us, never
       settled, in the 1.2 V range.
     - serious
     - The current limit (``limit``). With the current bounded, VOUT rises after the release at
       the limit's current into the 200 pF, and Cc lifts the gate with it.
     - ``short_current``, ``short_release_peak`` and ``short_release_settle`` (10 samples at
       every corner and both temperature ends, 1 mA): 18.913 mA, 1.809 V and 1.910 us at worst.
       ``short_current12``, ``short_release_peak12`` and ``short_release_settle12``: 18.177 mA,
       1.2013 V and 1.47 us at worst.
   * - 37
     - The datasheet claimed more than was run for fast VIN edges
     - A sag from 3.6 to 2.0 V with 0.2 us edges takes VOUT to 0.478 V and 2.320 V while
       ``ready`` stays high; with 1 us edges it still leaves the 2 % band (1.597 V). VIN steps
       with 0.5 us edges reach 309.6 mV (slow, 5 mA, -40 C).
     - moderate
     - The datasheet gives each dip, sag and step figure with its edge time and the run that
       made it, and says which were not run.
     - ``make modes``: the dips, sags and steps with 0.2, 0.5 and 1 us edges at three corners,
       both loads, in ``doc/mode_runs.txt``.
   * - 38
     - ``signoff/pending`` omitted a part of the specification not built
     - The 1.2 V range stood nowhere in the list while it was not built.
     - minor
     - The 1.2 V range is built with its rows. The parts still not built stand in
       ``signoff/pending`` under keys with no colon (``olera_macro``, ``regulator_function``).
     - ``.ci/run`` prints ``signoff/pending``.
   * - 39
     - A limit referenced to the bias cannot stay between 7.5 and 30 mA
     - The window's two rows fail on scratch copies: with the reference copied two times in
       place of six, ``limit_headroom`` reads 0.1895 V at slow (1.2 V range 0.18955 V); with the
       sense device 1 um wide (the planted fault ``sense_decade_narrow``), ``short_current12``
       reads 65.0 to 162.9 mA at every corner.
     - serious
     - The reference is VREF across 240 kOhm of res_high_po, through an amplifier whose inputs
       and tail are gates on VREF; the sense device is 10 um.
     - ``short_current`` (at most 30 mA): 13.6 to 18.9 mA over 10 samples at every corner and
       both temperature ends. ``limit_headroom`` (10 samples, slow, 7.5 mA): 1.7932 V at
       worst, ``limit_headroom12`` 1.1956 V.
   * - 40
     - The planned limit-loop checks pass with the limit broken
     - Without the limit ``limit_loop`` finds no pull-up to inject at and the run fails
       (typical, both ranges). With the pull-up eight times wider (128 um),
       ``limit_phase_margin`` reads 30.3 deg (typical, 27 C, VOUT near 1.0 V). With 2 pF on
       the limit's diode node, ``limit_ringing`` counts 2 (typical, 27 C, 1.7 V) and
       ``limit_ringing12`` 2 (typical, -40 and 125 C, 1.1 V).
     - serious
     - Each corner's limit is found first: a conductance sweep, refined by operating points,
       holds VOUT near 1.0 and 1.7 V (0.6 and 1.1 V in the 1.2 V range) with the pull-up
       conducting. The margin is taken at every 0 dB crossing, and VOUT's settling onto that
       conductance from 1 mA is counted for ringing.
     - ``limit_phase_margin`` (at least 45 deg): 50.3 deg at worst (typical, -40 C, 1.0 V);
       ``limit_phase_margin12``: 61.3 deg. ``limit_ringing`` and ``limit_ringing12`` (at
       most 1): 1 at worst.
   * - 41
     - The macro's straps sized for 5 mA would carry the limit's current
     - Not built: only the core is drawn.
     - serious, for the macro
     - Straps and vias for the shorted current at fast, 125 C, 3.6 V, with the sense device in
       the pass device's array on a shared source point.
     - Open with the macro (``olera_macro`` in ``signoff/pending``); the short rows are to run
       on the extracted macro.
   * - 42
     - SEL's edge time unstated
     - Slow SEL ramps at VIN 3.6 V overlap the piece's switch and plate hold; VOUT falls below
       1.05 V
     - moderate
     - Datasheet: SEL edges 100 ns or faster
     - no new row; ``mode_change`` runs 100 ns edges

The limit loop's bench runs 24 cases of 28 s on average and the short bench 66 runs of 10 s in the
clean-clone run, whose whole ``.ci/run`` took 21 min 28 s on 8 cores (2026-12-26, SIGNOFF PASS
on both configurations), against 16 min 43 s and 19 min 16 s in the last two clean-clone runs
before the limit.
