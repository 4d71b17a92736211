OLERA datasheet
===============

OLERA is a capless low-dropout regulator in the SKY130 5 V devices. It turns a 2.4 to 3.6 V
rail into 1.8 V for loads of 0.1 to 5 mA, with 200 pF of on-chip MIM capacitance as its only
output capacitor, from -40 to 125 C. A symmetric CMOS OTA compares the divided output with
a 1.2 V reference and drives the gate of a common-source PMOS pass device. A Miller capacitor
with a nulling resistor, from VOUT to the gate, compensates the loop. A beta-multiplier
biases the OTA, and an undervoltage lockout and a soft-start sequence the output. An edge
injector senses dVIN/dt and mirrors it into the gate, so that the gate follows fast VIN steps.
A current limit senses a hundredth of the pass current and bounds a short to 14 to 19 mA.
A select input, SEL, changes the output to 1.2 V with the same reference, OTA and pass device.

::

     VIN ──────────────┬──────────────────────────────┬──────────────┐
                       │                              │              │
     EN ──► ┌──────┐ nbias, pcas, ncas ┌─────┐  GATE ┌┴─────┐        │
            │ bias ├──────────────────►│ ota ├──┬───►│ pass │        │
     VREF ─►│      │ ready             │     │  │    └┬─────┘        │
       │    └──┬───┘                   └┬──┬─┘  │     │              │
       │       │ hold                   │  │   Rz     │              │
       │    ┌──▼────────┐  REFSS        │  │   Cc     │  (comp)      │
       └───►│ softstart ├───────────────┘  │    └─────┤              │
            └───────────┘                  │          ├──────────────┼──► VOUT
                                    VFB ◄──┴──────┐   │              │
                                              ┌───┴───┴──┐     200 pF MIM and
                                              │ divider  │     0.1 to 5 mA load
                                              └──────────┘

``bias``, ``softstart``, ``ota`` and ``edge`` (the edge injector, which drives GATE from VIN,
nbias, pcas, ncas and the bias mirror's gate; not drawn above) form ``core``, which is drawn by
``layout/core.py`` and simulated as its extracted netlist. The pass device, the Miller branch, the divider, the current
limit (``limit``, also not drawn above) and the blocks of the 1.2 V range (``select``, ``piece`` and
``pulldown``, also not drawn above) are simulated from their schematics.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VIN
     - supply
     - 2.4 to 3.6 V; every device is a 5 V device
   * - VSS
     - ground
     - ground and substrate
   * - EN
     - input
     - VIN-domain CMOS level, high enables
   * - VREF
     - input
     - 1.2 V reference; OLERA is specified with a 10 kOhm source. The pin carries gate current
       only, apart from the last tens of millivolts of the soft-start capacitor's charge, through
       186 kOhm, after release
   * - VOUT
     - output
     - 1.8 V (SEL low) or 1.2 V (SEL high), 0.1 to 5 mA; place 200 pF of cap_mim_m3_1 at the pin
   * - SEL
     - input
     - VIN-domain CMOS level, high selects the 1.2 V range; a weak pull-down keeps an open pin
       in the 1.8 V range. It takes 1.4 uA (ss, -40 C, 2.4 V) to 5.8 uA (ff, -40 C, 3.6 V) from
       a pin at VIN (operating points of the schematic cell, ngspice). Drive it with edges of
       100 ns or faster, as in the ``mode_change`` run. Slower edges are not supported: slow ramps
       of SEL at VIN near 3.6 V were seen to take VOUT far below 1.05 V during the change.

Operating range
---------------

OLERA is specified for VIN from 2.4 to 3.6 V, loads from 0.1 to 5 mA and junction
temperatures from -40 to 125 C. Every figure below was run at three corners, except where a
row names its corner (``dropout``, ``ground_current`` and the limit's headroom), and each row
that depends on temperature was also run at the other end of the temperature range:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VIN
     - temperature
     - resistors and capacitors
   * - typical
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow
     - ss
     - 2.4 V
     - -40 C (and 125 C)
     - high
   * - fast
     - ff
     - 3.6 V
     - 125 C (and -40 C)
     - low

Rows that sweep VIN (regulation, line rejection) cover 2.4 to 3.6 V at every corner, and the
dropout row runs at VIN = 2.1 V. ``make crossings`` runs each block's shortest bench once more
at the crossings of these ranges (``doc/crossings.txt``).

Operation
---------

Enable and start-up
~~~~~~~~~~~~~~~~~~~

With EN high and VIN rising, the beta-multiplier starts through its start-up leg, and
``ready`` rises once the bias current is above half its design value, VREF is present and VIN
is above the undervoltage threshold. Until then the OTA's output holds the pass gate at VIN,
the output discharge holds VOUT near 0 V, and the soft-start capacitor Css (20 pF) is held at
zero with its series switch open. Below the PMOS threshold, near 1 V of VIN, no transistor can
hold anything; capacitors keep ``ready`` low and ``hold`` high through that stretch, and the
discharge's NMOS threshold lies below the pass device's, so VOUT stays within 39.1 mV of 0 V
on a 10 us ramp at 0.1 mA.

When ``ready`` rises, a driver charges Css from VIN with up to 24 times its comparator's tail
current until REFSS is within the comparator's offset (about 41 mV at slow, 73 mV at fast) of
VREF, and Rss (186 kOhm) from the VREF pin closes the rest with a time constant of 3.7 us.
VOUT follows at 1.5 times REFSS. The pin itself moves by at most 23.4 mV (fast, 66 us ramp) during start-up,
so the reference can be shared. VOUT's target rises more slowly than VIN can carry it, so the
OTA does not wind up, and the output peaks at most 10 mV above 1.8 V (1.8095 V, fast, 0.1 mA, -40 C).

EN rising with VIN already present repeats the same sequence. EN low turns the bias off, pulls
the gate to VIN, resets Css and discharges VOUT. OLERA then draws at most 1 uA.

Output range
~~~~~~~~~~~~

With SEL low or open VOUT is 1.8 V, and with SEL high it is 1.2 V. The reference, the OTA
and its input common mode near 1.2 V, and the pass device are the same in both ranges. In the
1.2 V range the divider's bottom switch opens, so no current flows through the upper unit, and
a transmission gate shorts that unit, so VFB is VOUT and the feedback factor is 1 in place of
2/3. The loop gain then rises by 1.5, and a Cc piece (6.4 pF in series with about 8.8 kOhm,
its switch included) is switched in beside Cc, so that the range runs with 1.5 Cc and Rz / 1.5 and keeps the 1.8 V
range's crossover and zero (``doc/loop_analysis.rst``). While the piece is out, its plate is
held one VSG below VIN, near the gate's light-load voltage, so that switching it in moves the
gate little.

SEL may change at any time, with the regulator running, during start-up or with EN low,
provided that its edges are as fast as the Ports table asks. The change from 1.8 to 1.2 V
starts with VFB 0.6 V above REFSS, which drives the gate to VIN. The
regulator then pulls VOUT down and does not wait for the load: a comparator of VOUT against
VREF, enabled in the 1.2 V range once the lockout releases, turns on an NMOS with 2.4 kOhm from
VOUT (0.75 mA at 1.8 V) until VOUT is about 36 to 60 mV above VREF (n UT ln 4 of its
one-to-four mirror at -40 and 125 C, an estimate). In the sign-off run of 2026-12-26 with the
core extracted, VOUT falls no lower than
1.1781 V (fast, 0.1 mA). The change back to 1.8 V is a slew of the gate through the Miller
capacitor, which does not wind up, and VOUT peaks at 1.8097 V at most (fast, 0.1 mA). After
either change VOUT is within 2 % of its new setting in at most 1.29 us (slow, 0.1 mA)
(``mode_change``, 100 ns edges through 10 kOhm, every corner and both loads;
``doc/plots/mode_change.png``). In regulation the pull-down stays off: its gate stays at
10.9 uV or below over the 1.2 V range's regulation samples (``pulldown_idle``).

The rows of the 1.2 V range are its own (Characteristics). The band and the start-up peak
scale with the output, to 1.2 V plus or minus 24 mV and at most 1.267 V. The excursions of the
load step keep the specification's 150 mV, because the load change, the 200 pF and the
crossover set them in both ranges; they are also printed against the 100 mV that a scaled
limit would give. Phase and gain margin, start-up time, line rejection, ground current and the
model's agreement keep the 1.8 V range's limits. Dropout, the lockout, dips and brown-out,
VIN steps, the rejection at 1 MHz, the reference's late arrival and the rows with EN low other
than ``sel_disabled`` are run in the 1.8 V range only; these circuits are shared, and the 1.2 V range has 0.6 V more
headroom over the pass device.

Undervoltage lockout, dips and brown-out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A comparator in ``bias`` compares a divided VIN with VREF. Its rising threshold is 1.956 to 1.986 V
and its falling threshold 34 to 40 mV lower, over every corner, both temperature ends and 30
mismatch samples each. While VIN is between the thresholds ``ready`` keeps its state. When VIN
falls below the falling threshold, the regulator turns off as with EN low, and when VIN returns
it restarts through the soft-start.

The comparator reacts in microseconds, so a dip of VIN alone would pass it. A dip detector in
``bias`` compares a tap of VIN with REFSS and trips when VIN comes within about 0.12 V of VOUT,
that is near 1.92 V; a capacitor stretches the trip, which pulls the comparator's output low
and so sets the lockout itself. The gate goes to VIN, Css is reset, VOUT is discharged, and the
restart waits for the rising threshold and the soft-start.

What the regulator holds through depends on how fast VIN moves. Each item below names its
edge time and the run that gave its figures. Rows come from the sign-off run
(Characteristics). Edges faster than the rows' are recorded by ``make modes`` in
``doc/mode_runs.txt`` and judged by no row. Those runs use the same netlists as the rows, with
the core drawn and extracted and the other blocks from their schematics, at every corner and
both loads, and at both temperature ends for the steps and sags.

- VIN lowered into the lockout's band, from vdd to 1.98 V in 2 us and then in 20 mV steps with
  1 us edges down to 1.86 V: ``ready`` falls once, and the soft-start is not reset while
  ``ready`` is high (``uvlo_park``, 10 samples: 1 change in every sample).
- VIN steps inside the range, 2.4 to 3.6 V and back with 1 us edges, at 0.1 or 5 mA: VOUT
  stays within 87.2 mV of its settled value at every corner and both temperature ends
  (``vin_step_excursion``; the limit is the load step's 150 mV). At typical, 27 C it is back
  within 10 mV 1.1 to 1.5 us after an edge starts, within 5 mV after 4.6 us and within 2 mV
  after 8.4 us, the tail being REFSS's recovery through Rss (``make plots``,
  ``doc/plots/vin_step.png``). Slower steps ask less. Steps outside 2.4 to 3.6 V are not run.
- The same steps with faster edges: the regulator keeps running and ``ready`` does not change,
  but VOUT leaves the 2 % band. With 0.5 us edges VOUT moves by up to 309.8 mV, and 7 of the
  12 runs exceed 150 mV. With 0.2 us edges it moves by 237.8 to 839.7 mV and falls to
  0.9608 V (``make modes``, ``vin_step``, table below). The edge injector gives the gate
  C dVIN/dt, so a faster edge asks proportionally more of it and of the OTA. The undershoot on
  the falling edge is the larger figure in every run with 0.5 us edges and in 10 of the 12
  with 0.2 us edges.
- A sag from 3.6 V to 2.0 V, above the dip detector's trip, held for 10 us and returning with
  the same edge: the regulator keeps running, ``ready`` does not change, and in the last
  microsecond of the 10 us VOUT is back in regulation (1.7961 V or more). VOUT leaves the 2 %
  band on the way, even with 1 us edges. With 1 us edges it spans 1.5971 to 1.9440 V, is
  outside the band for at most 2.62 us in all, and is back within it at most 1.14 us after VIN
  starts to return. With 0.2 us edges it spans 0.4773 to 2.3202 V, is outside the band for at
  most 3.80 us, and is back within it at most 2.03 us after VIN starts to return
  (``make modes``, ``vin_sag``, table below). Both peaks are above the 1.9 V that the start-up
  and brown-out rows allow. Sags starting below 3.6 V and sags with 0.5 us edges are not run.
- A dip below the trip, of any length from none to 1 us at 1.7 V with 0.5 us edges, or of
  10 us at 1.8 V with 2 us edges: the regulator is not held through it. VOUT falls (to 0 V
  with the discharge and the load) and restarts through the soft-start. It does not overshoot
  (``vin_dip_peak`` at most 1.8002 V, ``brownout_peak`` at most 1.8054 V), and after 10 us at
  1.8 V it is back within 2 % at most 5.19 us after VIN starts to return to 3.3 V
  (``brownout_settle``).
- The same dips to 1.7 V with 0.2 us edges: ``ready`` falls and Css is reset in every run,
  VOUT falls to within 50.2 mV of 0 V and restarts, peaks at most 1.8002 V (slow, 0.1 mA) and
  is back within 2 % at most 6.75 us after VIN starts to fall (slow, 5 mA, no dwell)
  (``make modes``, ``vin_dip``).
- A reference that is absent at power-up or arrives late: ``ready`` stays low and VOUT within
  39.1 mV of 0 V until it arrives; VOUT then rises through the soft-start, peaks at most
  1.8001 V and settles within 7.38 us (``vref_late``).
- A reference that rises slowly with VIN up (100 us or 1 ms): ``ready`` changes once
  (``vref_ramp_ready``). The reference check reads VREF present above a gate-source voltage of
  its input device, 0.83 to 1.02 V, and has 248 to 363 mV of hysteresis (200 us VREF ramps on
  the extracted core, every corner and both temperature ends; ``doc/failures.rst``).
- A reference that falls away while the regulator runs is not run as a row. Below the check's
  falling threshold the lockout holds, as above; between it and 1.2 V the regulator follows
  the reference down.
- VIN ripple: rejected by 5.9 dB at 1 MHz at worst (slow, -40 C, 1 mA), about 60 dB at 1 kHz
  (``psrr``). A 100 mV ripple at 1 MHz and 5 mA behaves as the small-signal figure says (within
  0.28 dB at typical, ``doc/loop_analysis.rst``).

The runs of ``make modes`` with edges faster than the rows' are summarized below. The dips start
from the corner's VIN, the steps from 2.4 V and the sags from 3.6 V.

.. list-table::
   :header-rows: 1

   * - VIN (bench)
     - edges
     - lowest VOUT
     - highest VOUT
     - largest excursion
     - ``ready``
   * - 2.4 to 3.6 V and back, 30 us apart (``vin_step``)
     - 0.5 us
     - 1.4907 V (slow, 5 mA, -40 C)
     - 1.9279 V (slow, 0.1 mA, 125 C)
     - 309.8 mV (slow, 5 mA, -40 C)
     - no change
   * - 2.4 to 3.6 V and back, 30 us apart (``vin_step``)
     - 0.2 us
     - 0.9608 V (slow, 5 mA, -40 C)
     - 2.1343 V (slow, 5 mA, -40 C)
     - 839.7 mV (slow, 5 mA, -40 C)
     - no change
   * - 3.6 to 2.0 V, 10 us there, and back (``vin_sag``)
     - 1 us
     - 1.5971 V (slow, 5 mA, -40 C)
     - 1.9440 V (slow, 5 mA, -40 C)
     - 203.3 mV (slow, 5 mA, -40 C)
     - no change
   * - 3.6 to 2.0 V, 10 us there, and back (``vin_sag``)
     - 0.2 us
     - 0.4773 V (slow, 5 mA, -40 C)
     - 2.3202 V (slow, 5 mA, -40 C)
     - 1323.1 mV (slow, 5 mA, -40 C)
     - no change
   * - vdd to 1.7 V, 0 to 1 us there, and back (``vin_dip``)
     - 0.2 us
     - -50.2 mV (slow, 5 mA)
     - 1.8002 V (slow, 0.1 mA)
     - a restart
     - falls in every run

Dropout
~~~~~~~

At VIN = 2.1 V and 5 mA the output is still in regulation at every corner (1.7994 V at slow,
125 C, and 1.7997 V at -40 C), with the gate at 0.67 to 0.86 V. Deeper dropout, with the gate at its
floor and ``ready`` high, cannot be reached: at 5 mA the lockout turns the regulator off at
1.934 to 1.939 V, while the gate is still at 0.40 to 0.62 V (``make modes``,
``vin_recovery``). Recovery from a low VIN is
therefore a restart through the soft-start, as for a brown-out.

Current limit and short circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block ``limit`` bounds the pass current. A sense PMOS of 10 um, a hundredth of the pass
device with its L, shares the pass device's gate and source. A common-gate PMOS holds its drain
near VOUT, so that sense and pass device see similar drain voltages in regulation and in
dropout. A quarter of the sensed current is compared with a reference of VREF across
240 kOhm (5 uA, mirrored six times), so the limit spreads with that resistor and with
mismatch, not with the bias current. Above the reference the excess, sixteen times, pulls the
pass gate toward VIN against the OTA. The reference's amplifier is compensated by 0.5 pF to
VIN, so that its output follows a fast fall of VIN and the limit holds through a sag. Its loop,
broken at the amplifier's input in an AC run of the cell (``signoff sim`` of a scratch copy,
every corner and both temperature ends), crosses over at 2.4 to 6.3 MHz with at least 71 deg of
margin. The limit is simulated from its schematic with estimated wire loads; its sense device is
meant for the pass device's finger array.

The limit sits where the table gives it, from the sign-off run (nominal devices, core
extracted). At VOUT = 1.7 V it is the load at which VOUT leaves regulation (``limit_loop``);
shorted, it is the current that VIN delivers (``short`` in the 1.2 V range, whose short rows run
nominal devices; the 1.8 V range's runs carry mismatch and give the same current to within their
spread).

.. list-table::
   :header-rows: 1

   * - corner
     - VOUT held at 1.7 V
     - VOUT held at 1.0 V
     - VOUT shorted through 1 Ohm
   * - typical, -40 and 125 C
     - 12.6 and 11.6 mA
     - 14.0 and 13.1 mA
     - 15.9 and 14.8 mA
   * - slow, -40 and 125 C
     - 12.1 and 11.3 mA
     - 13.3 and 12.4 mA
     - 15.5 and 14.4 mA
   * - fast, -40 and 125 C
     - 14.4 and 13.2 mA
     - 16.0 and 15.0 mA
     - 18.2 and 16.9 mA

With 10 mismatch samples at every corner and both temperature ends, a short carries 13.6 to
18.9 mA (``short_current``, at most 30 mA), and 7.5 mA, 1.5 times the largest load, still leaves
VOUT in regulation at slow, -40 C and VIN 2.4 V (``limit_headroom``, 1.7932 V at worst). With
VOUT shorted at VIN = 3.6 V the regulator dissipates at most 68 mW (18.9 mA at fast, -40 C).
OLERA has no thermal shutdown, so a short lasts as long as the load's fault does.

When VOUT is shorted with a 100 ns edge, Cc pulls the gate down with VOUT and the pass current
peaks at 29 to 59 mA (``pass_peak_ma`` of ``short`` in the sign-off run) for about 50 ns before
the limit takes it back (largest at slow, -40 C, where the gate sits lowest; the duration is
from a scratch ``signoff sim`` of a short at slow, -40 C with the waveform saved). When the
short is released, Cc lifts the gate with VOUT as soon as VOUT moves, and the pass current
falls to little more than the load (1.4 mA at typical, 27 C, 1 mA load, ``make plots``). VOUT
then rises at about 1.5 V/us, as the OTA's sink current (about 20 uA) charges Cc (12.9 pF), and
does not overshoot. It peaks at 1.809 V at most and is back within 2 % 1.91 us after the release
at most (sign-off run, 10 samples at every corner and both temperature ends, 1 mA). In the 1.2 V
range a short carries the same current and the peak after release is 1.2013 V at most.
``doc/plots/short.png`` shows a short and its release at typical, 27 C.

Between regulation and a short, the limit and the OTA share the gate. With a conductance that
holds VOUT near 1.0 and 1.7 V while the limit acts (0.6 and 1.1 V in the 1.2 V range), the limit
loop's gain, injected where the pull-up meets the gate, crosses 0 dB near 42 to 110 MHz with
at least 50.3 deg of margin (``limit_phase_margin``, typical, -40 C, 1.0 V), and VOUT settles
from 1 mA onto that conductance with at most one pass through a 1 % band around its final
value (``limit_ringing``). Near 1.7 V the main loop still holds the gate below its own
crossover, so the limit loop's gain can cross 0 dB three times. The margin is taken at every
crossing.

The limit costs 8.3 uA of ground current at 0.1 mA in the 1.8 V range and 7.2 uA in the 1.2 V
range: 5 uA in the reference, about 1 uA in its amplifier's tail, about 1 uA in the drain bias
(in the 1.8 V range only) and the sensed current. At 5 mA the sensed current and its quarter
add 62 uA, 1.25 % of the load.

Logic
~~~~~

OLERA has no clocked logic. EN acts through transistor inverters and switches inside ``bias``
and ``ota``, which are simulated as transistors in every bench. There is no logic bench,
reset test or digital flow to look for.

Characteristics
---------------

Every figure in these tables is from ``signoff run signoff/olera.toml`` on 2026-12-26, run by
``.ci/run`` on a clean clone (SIGNOFF PASS), with the core drawn and extracted and the pass
device, Miller branch, divider, output discharge, select, Cc piece, pull-down and current limit
from their schematics, except ``tail_headroom``, which comes from the OTA's schematic bench, and ``core_start``,
which comes from ``signoff run signoff/core.toml`` on the extracted core alone. The typical
corner column covers that corner's own temperatures, loads and samples; minimum and maximum
cover every corner, temperature, load and mismatch sample that the row runs. The margin is
the distance of the worst value from the limit.

Rows of the specification:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical corner
     - minimum
     - maximum
     - margin
   * - VOUT over VIN 2.4 to 3.6 V and 0.1 to 5 mA, 30 mismatch samples at -40 and 125 C (``vout_low``, ``vout_high``)
     - 1.764 to 1.836 V
     - 1.7895 to 1.8171 V
     - 1.7830 V (slow, -40 C)
     - 1.8209 V (fast, -40 C)
     - 15.1 mV
   * - VOUT at 1 mA after start-up (``function``)
     - 1.764 to 1.836 V
     - 1.8000 V
     - 1.7998 V (fast)
     - 1.8002 V (slow)
     - 35.8 mV
   * - loop phase margin, 0.1 and 5 mA, -40, 27 and 125 C (``phase_margin``)
     - at least 45 deg
     - 55.0 deg
     - 50.4 deg (fast, 0.1 mA, 125 C)
     - 99.4 deg
     - 5.4 deg
   * - undershoot, 0.1 to 5 mA in 1 us (``undershoot``)
     - at most 150 mV
     - 94.7 mV
     - 57.5 mV
     - 103.5 mV (slow, 125 C)
     - 46.5 mV
   * - overshoot, 5 to 0.1 mA in 1 us (``overshoot``)
     - at most 150 mV
     - 97.4 mV
     - 60.8 mV
     - 113.6 mV (slow, 125 C)
     - 36.4 mV
   * - DC line rejection, 2.4 to 3.6 V at 5 mA (``line_rejection``)
     - at least 46 dB
     - 69.0 dB
     - 69.0 dB (typical, 125 C)
     - 73.0 dB
     - 23.0 dB
   * - VOUT at VIN 2.1 V and 5 mA, slow, -40 and 125 C (``dropout``)
     - at least 1.76 V
     - 
     - 1.7994 V (slow, 125 C)
     - 1.7997 V
     - 39.4 mV
   * - start-up, VIN 0 to 3.3 V in 10 us, time to stay within 2 % (``startup_settle``)
     - at most 20 us
     - 10.39 us
     - 7.71 us
     - 11.95 us (slow, 5 mA, -40 C)
     - 8.05 us
   * - start-up peak (``startup_peak``)
     - at most 1.9 V
     - 1.8075 V
     - 1.8012 V
     - 1.8095 V (fast, 0.1 mA, -40 C)
     - 90.5 mV
   * - bias start-up against a forced-live point (``bias_start``)
     - at most 12 us
     - 4.63 us
     - 3.86 us
     - 6.35 us (slow, -40 C)
     - 5.65 us
   * - core start-up, its VIN current against a forced-live point (``core_start``, core configuration)
     - at most 12 us
     - 6.15 us
     - 3.69 us
     - 8.45 us (slow, 125 C)
     - 3.55 us
   * - ground current at 0.1 mA, typical (``ground_current``)
     - at most 80 uA
     - 66.7 uA
     - 
     - 
     - 13.3 uA
   * - model against transistors, 0.1 to 5 mA load step (``model_agreement``)
     - at most 1
     - 0.0018
     - 0.0013
     - 0.060 (fast)
     - 0.94
   * - output noise, 10 Hz to 100 kHz, 1 mA (``noise``, stretch)
     - at most 60 uVrms
     - 44.6 uVrms
     - 32.3 uVrms
     - 44.6 uVrms (typical, 125 C)
     - 15.4 uVrms
   * - rejection at 1 MHz (``psrr_1mhz``, stretch)
     - at least 20 dB
     - 9.0 dB
     - 5.9 dB (slow, -40 C)
     - 12.3 dB
     - missed by 14.1 dB

The project's own rows, which cover the modes:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical corner
     - minimum
     - maximum
     - margin
   * - gain margin, 0.1 and 5 mA, -40, 27 and 125 C (``gain_margin``)
     - at least 10 dB
     - 12.9 dB
     - 12.9 dB (fast, 5 mA, 125 C)
     - 23.2 dB
     - 2.9 dB
   * - OTA tail VDS above VDSAT, OTA schematic bench (``tail_headroom``)
     - at least 0.05 V
     - 0.1086 V
     - 0.1025 V (slow, -40 C)
     - 0.1511 V
     - 52.5 mV
   * - start-up with VREF rising with VIN (``tracking_startup_settle``)
     - at most 20 us
     - 13.90 us
     - 11.65 us
     - 15.64 us (slow, 0.1 mA, 125 C)
     - 4.36 us
   * - peak on VIN ramps of 30 us, 66 us and 1 ms at 0.1 mA (``slow_ramp_peak``)
     - at most 1.9 V
     - 1.8056 V
     - 1.8001 V
     - 1.8062 V (fast, 0.1 mA, 30 us ramp)
     - 93.8 mV
   * - EN rising with VIN at 2.4 V, time to settle (``en_rise_settle``)
     - at most 20 us
     - 4.67 us
     - 2.86 us
     - 7.18 us (slow, 5 mA)
     - 12.82 us
   * - EN rising with VIN at 2.4 V, peak (``en_rise_peak``)
     - at most 1.9 V
     - 1.8085 V
     - 1.8077 V
     - 1.8090 V (fast, 0.1 mA)
     - 91.0 mV
   * - VOUT at the end of 40 us with EN low (``disabled_off_vout``)
     - at most 50 mV
     - 0.000260 mV
     - 4.08e-07 mV
     - 0.000554 mV (fast, 0.1 mA, 125 C)
     - 50.0 mV
   * - VIN current at the end of 40 us with EN low (``disabled_supply``)
     - at most 1 uA
     - 20.1 nA
     - 3.77 nA
     - 30.9 nA (fast, 0.1 mA, 125 C)
     - 969 nA
   * - rising undervoltage threshold, 30 samples at -40 and 125 C (``uvlo_rise``)
     - at most 2.05 V
     - 1.9849 V
     - 1.9559 V
     - 1.9855 V (slow, 125 C, sample 11)
     - 64.5 mV
   * - undervoltage hysteresis, same samples (``uvlo_hysteresis``)
     - at least 20 mV
     - 34.4 mV
     - 33.6 mV (fast, 125 C, sample 19)
     - 40.2 mV
     - 13.6 mV
   * - ``ready`` changes and soft-start resets, VIN stepped from 1.98 to 1.86 V in 20 mV steps, 0.1 and 5 mA, 10 samples (``uvlo_park``)
     - at most 1
     - 1
     - 1
     - 1 (every sample)
     - 0
   * - VREF pin current while held (``vref_held``)
     - at most 10 nA
     - 0.00413 nA
     - 0.00131 nA
     - 0.0168 nA (fast)
     - 9.98 nA
   * - VREF pin current once settled (``vref_settled``)
     - at most 10 nA
     - 0.0469 nA
     - 0.0223 nA
     - 0.433 nA (fast)
     - 9.57 nA
   * - brown-out to 1.8 V and back, time to settle (``brownout_settle``)
     - at most 20 us
     - 3.28 us
     - 2.13 us
     - 5.19 us (slow, 5 mA)
     - 14.81 us
   * - brown-out peak (``brownout_peak``)
     - at most 1.9 V
     - 1.8000 V
     - 1.7996 V
     - 1.8054 V (fast, 0.1 mA)
     - 94.6 mV
   * - VOUT peak after a VIN dip from vdd to 1.7 V, 0.5 us edges, dwell 0 to 1 us, 0.1 and 5 mA (``vin_dip_peak``)
     - at most 1.9 V
     - 1.8001 V
     - 1.7997 V
     - 1.8002 V (slow, 0.1 mA, every dwell)
     - 99.8 mV
   * - VOUT while VREF is absent on a 10 us VIN ramp, until 40 us (``vref_late_off``)
     - at most 50 mV
     - 32.5 mV
     - 3.2 mV
     - 39.1 mV (fast, 0.1 mA)
     - 10.9 mV
   * - VOUT peak after VREF arrives (``vref_late_peak``)
     - at most 1.9 V
     - 1.8000 V
     - 1.7997 V
     - 1.8001 V (slow, 0.1 mA)
     - 99.9 mV
   * - time to settle within 2 % after VREF arrives (``vref_late_settle``)
     - at most 20 us
     - 5.00 us
     - 3.19 us
     - 7.38 us (slow, 5 mA)
     - 12.62 us
   * - ``ready`` changes while VREF ramps from 0 to 1.2 V in 100 us or 1 ms with VIN up (``vref_ramp_ready``)
     - at most 1
     - 1
     - 1
     - 1 (every run)
     - 0
   * - VREF pin excursion during start-up, VIN ramps of 30 us, 66 us and 1 ms, 0.1 mA (``vref_startup_excursion``)
     - at most 100 mV
     - 12.8 mV
     - 5.6 mV
     - 23.4 mV (fast, 66 us ramp)
     - 76.6 mV
   * - VOUT's largest excursion while VIN steps from 2.4 to 3.6 V and back with 1 us edges, 0.1 and 5 mA, -40 and 125 C (``vin_step_excursion``)
     - at most 150 mV
     - 72.1 mV
     - 51.5 mV
     - 87.2 mV (slow, 0.1 mA, -40 C)
     - 62.8 mV
   * - VIN current with VOUT shorted through 1 Ohm at 1 mA, 10 samples at -40 and 125 C (``short_current``)
     - at most 30 mA
     - 16.6 mA
     - 13.6 mA
     - 18.9 mA (fast, -40 C, sample 3)
     - 11.1 mA
   * - VOUT peak after the short is released, same samples (``short_release_peak``)
     - at most 1.9 V
     - 1.8089 V
     - 1.7918 V
     - 1.8090 V (fast, 125 C, sample 5)
     - 91.0 mV
   * - time to stay within 2 % after the release, same samples (``short_release_settle``)
     - at most 20 us
     - 1.49 us
     - 0.71 us
     - 1.91 us (slow, -40 C, sample 8)
     - 18.09 us
   * - VOUT at 7.5 mA, slow, 10 samples (``limit_headroom``)
     - 1.764 to 1.836 V
     - 
     - 1.7932 V (slow, sample 2)
     - 1.8074 V (slow, sample 5)
     - 28.6 mV
   * - limit loop phase margin, VOUT held near 1.0 and 1.7 V, -40 and 125 C (``limit_phase_margin``)
     - at least 45 deg
     - 50.3 deg
     - 50.3 deg (typical, -40 C, 1.0 V)
     - 82.7 deg
     - 5.3 deg
   * - passes through a 1 % band as VOUT settles onto the same conductance from 1 mA (``limit_ringing``)
     - at most 1
     - 1
     - 0
     - 1 (every run near 1.7 V)
     - 0

On the signed-off design before the dip detector, the reference check and the output
discharge (not rerun since), ``make crossings`` ran each block's shortest bench once more at six crossings of process,
supply, temperature and passives (``doc/crossings.txt``). Every figure there meets its row's
limit. The least margins there were a phase margin of 51.5 deg (ss, 125 C, low passives,
0.1 mA), a core start-up of 10.56 us (ff, 125 C, VIN 2.1 V) and a start-up with a rising
reference of 15.45 us (ss, -40 C, 2.4 V).

Rows of the 1.2 V range, SEL high, from the same run:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical corner
     - minimum
     - maximum
     - margin
   * - VOUT at 1 mA after start-up (``function12``)
     - 1.176 to 1.224 V
     - 1.2002 V
     - 1.2001 V (fast)
     - 1.2003 V (slow)
     - 23.7 mV
   * - VOUT over VIN 2.4 to 3.6 V and 0.1 to 5 mA, 30 mismatch samples at -40 and 125 C (``vout12_low``, ``vout12_high``)
     - 1.176 to 1.224 V
     - 1.1924 to 1.2137 V
     - 1.1890 V (slow, -40 C)
     - 1.2138 V (fast, -40 C)
     - 10.2 mV
   * - pull-down gate in regulation, same samples (``pulldown_idle``)
     - at most 0.3 V
     - 10.9 uV
     - 
     - 10.9 uV (typical, -40 C)
     - 0.30 V
   * - loop phase margin, 0.1 and 5 mA, -40, 27 and 125 C (``phase_margin12``)
     - at least 45 deg
     - 57.0 deg
     - 52.2 deg (fast, 0.1 mA, 125 C)
     - 107.2 deg
     - 7.2 deg
   * - loop gain margin, same runs (``gain_margin12``)
     - at least 10 dB
     - 12.9 dB
     - 12.8 dB (slow, 5 mA, 125 C)
     - 30.8 dB
     - 2.8 dB
   * - undershoot, 0.1 to 5 mA in 1 us, -40 and 125 C (``undershoot12``)
     - at most 150 mV
     - 87.7 mV
     - 53.8 mV
     - 95.7 mV (slow, 125 C)
     - 54.3 mV
   * - overshoot, 5 to 0.1 mA in 1 us (``overshoot12``)
     - at most 150 mV
     - 95.9 mV
     - 60.5 mV
     - 110.8 mV (slow, 125 C)
     - 39.2 mV
   * - the same against 100 mV (``undershoot12_scaled``, ``overshoot12_scaled``, stretch)
     - at most 100 mV
     - 87.7 and 95.9 mV
     - 
     - 95.7 and 110.8 mV (slow, 125 C)
     - overshoot missed by 10.8 mV
   * - start-up with SEL high, VIN 0 to 3.3 V in 10 us, time to stay within 2 % (``startup12_settle``)
     - at most 20 us
     - 10.50 us
     - 7.72 us
     - 12.21 us (slow, 5 mA, -40 C)
     - 7.79 us
   * - start-up peak (``startup12_peak``)
     - at most 1.267 V
     - 1.2116 V
     - 1.2046 V
     - 1.2149 V (fast, 0.1 mA, -40 C)
     - 52.1 mV
   * - DC line rejection, 2.4 to 3.6 V at 5 mA (``line_rejection12``)
     - at least 46 dB
     - 74.4 dB
     - 73.1 dB (fast, 125 C)
     - 76.8 dB
     - 27.1 dB
   * - ground current at 0.1 mA, typical (``ground_current12``)
     - at most 80 uA
     - 56.1 uA
     - 
     - 
     - 23.9 uA
   * - output noise, 10 Hz to 100 kHz, 1 mA (``noise12``, stretch)
     - at most 40 uVrms
     - 28.2 uVrms
     - 20.4 uVrms
     - 28.2 uVrms (typical, 125 C)
     - 11.8 uVrms
   * - model against transistors, 0.1 to 5 mA load step (``model_agreement12``)
     - at most 1
     - 0.0016
     - 0.00045
     - 0.043 (fast)
     - 0.96
   * - lowest VOUT through a change of SEL each way, 100 ns edges through 10 kOhm, 0.1 and 5 mA
       (``mode_change_low``)
     - at least 1.05 V
     - 1.1873 V
     - 1.1781 V (fast, 0.1 mA)
     - 1.1983 V
     - 128.1 mV
   * - highest VOUT, same runs (``mode_change_peak``)
     - at most 1.9 V
     - 1.8031 V
     - 1.8006 V
     - 1.8097 V (fast, 0.1 mA)
     - 90.3 mV
   * - time to stay within 2 % of the new setting, the longer of the two changes (``mode_change_settle``)
     - at most 20 us
     - 0.88 us
     - 0.44 us
     - 1.29 us (slow, 0.1 mA)
     - 18.7 us
   * - SEL toggled twice during a 10 us VIN ramp, time to stay within 2 % after its last change (``sel_start_settle``)
     - at most 20 us
     - 0.54 us
     - 0.36 us
     - 2.09 us (slow, ending at 1.8 V)
     - 17.9 us
   * - VIN current with EN low while SEL toggles, -40 and 125 C (``sel_disabled_supply``)
     - at most 1000 nA
     - 31.5 nA
     - 14.2 nA
     - 45.6 nA (fast, 125 C)
     - 954 nA
   * - start-up in the 1.2 V range after EN rises, SEL having toggled while EN was low (``sel_disabled_settle``)
     - at most 20 us
     - 4.97 us
     - 2.30 us
     - 7.24 us (slow, -40 C)
     - 12.8 us
   * - VIN current with VOUT shorted through 1 Ohm at 1 mA, -40 and 125 C (``short_current12``)
     - at most 30 mA
     - 15.9 mA
     - 14.4 mA
     - 18.2 mA (fast, -40 C)
     - 11.8 mA
   * - VOUT peak after the short is released (``short_release_peak12``)
     - at most 1.267 V
     - 1.2011 V
     - 1.2009 V
     - 1.2013 V (fast, 125 C)
     - 65.7 mV
   * - time to stay within 2 % after the release (``short_release_settle12``)
     - at most 20 us
     - 1.13 us
     - 0.51 us
     - 1.47 us (slow, -40 C)
     - 18.53 us
   * - VOUT at 7.5 mA, slow, 10 samples (``limit_headroom12``)
     - 1.176 to 1.224 V
     - 
     - 1.1956 V (slow, sample 2)
     - 1.2051 V (slow, sample 5)
     - 18.9 mV
   * - limit loop phase margin, VOUT held near 0.6 and 1.1 V, -40 and 125 C (``limit_phase_margin12``)
     - at least 45 deg
     - 61.3 deg
     - 61.3 deg (typical, -40 C, 0.6 V)
     - 93.1 deg
     - 16.3 deg
   * - passes through a 1 % band as VOUT settles onto the same conductance from 1 mA (``limit_ringing12``)
     - at most 1
     - 1
     - 0
     - 1 (every run near 1.1 V)
     - 0

The model (``model/``, the ``model`` bench) takes its parameters from block simulations at the
same corner and predicts the static error and the noise:

Each column is one corner of the same run. The model reads the OTA's offset at the gate voltage that
carries each load, so its step follows the loop's own equation, dVOUT = dVos / beta. The OTA's
gate currents are read in transients (``doc/failures.rst``), and the model's step agrees with
the transistors' within 1.0 % at typical and slow and 11.1 % at fast (0.060 of the row's unit).
At fast the transistors' step is 9.8 uV larger than on the design before the current limit,
whose sense device and pull-up hang on the gate; the model leaves the limit out, and the cause
was not traced further. Taking the OTA as one Gm Rout misses by up to 5.5 %, and at typical
and slow by more than the model, because the OTA's gain changes over the 0.3 V gate swing. The line regulation includes the divider's change of ratio with VIN,
since the bottom switch's on-resistance falls as VIN rises. It agrees within 0.8 % at typical and
fast and differs by 12 % at slow (225.7 against 202.1 uV/V), which was not traced further; the
transistors' figure comes from slow VIN ramps, as in ``line``. The noise differs by less than
0.2 %, since the model takes the closed-loop gain as 1/beta up to 100 kHz and leaves out the
pass device's own noise. The model's sigma, from 30 mismatch copies of the core and divider at
each corner's own temperature, is 4.41 to 5.11 mV against 4.27 to 4.93 mV from the
``regulation`` samples (30 draws fix a sigma to about 13 %). Over 100,000 draws of its own
parameters the model stayed within the specification's 36 mV every time on an earlier design
(``make model-records``, ``doc/model_runs.txt``, not rerun on this one).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - load-regulation step, 0.1 to 5 mA, model (``model_step_uv``)
     - -57.69 uV
     - -56.04 uV
     - -145.35 uV
   * - the same step from the transistors, same run (``transistor_step_uv``)
     - -58.24 uV
     - -55.65 uV
     - -163.47 uV
   * - the step from Gm Rout alone, at 0.1 mA (``model_step_linear_uv``)
     - -59.71 uV
     - -57.10 uV
     - -154.43 uV
   * - agreement, in units of the larger of 0.3 mV and 25 % (``agreement_ratio``)
     - 0.0018
     - 0.0013
     - 0.060
   * - line regulation, model and transistors (``model_line_uv_per_v``)
     - 209.5 and 207.9 uV/V
     - 225.7 and 202.1 uV/V
     - 289.1 and 287.4 uV/V
   * - VOUT at 1 mA, model and transistors (``model_vout_v``)
     - 1.80005 and 1.80005 V
     - 1.80015 and 1.80016 V
     - 1.79982 and 1.79983 V
   * - output noise, model and .noise (``model_noise_uvrms``)
     - 38.00 and 37.98 uVrms
     - 32.38 and 32.35 uVrms
     - 44.32 and 44.31 uVrms
   * - VOUT sigma from mismatch, model (``model_sigma_mv``)
     - 4.77 mV
     - 4.41 mV
     - 5.11 mV
   * - VOUT sigma of the 30 ``regulation`` samples at -40 and 125 C, from each sample's lowest VOUT
     - 4.33 and 4.92 mV
     - 4.70 and 4.93 mV
     - 4.27 and 4.88 mV

In the 1.2 V range (SEL high, ``model_agreement12``, same run) the model measures the divider with its
switches in that range's position, so beta reads 1, and the pass device and the OTA at 1.2 V.
The step agrees within 1.2 % at typical, 0.4 % at slow and 11.1 % at fast. The line agrees within
0.8 % at typical and fast and differs by 15 % at slow (12 % in the 1.8 V range); with the
bottom switch open the divider adds nothing to it.

.. list-table::
   :header-rows: 1

   * - figure, 1.2 V range
     - typical
     - slow
     - fast
   * - feedback factor (``beta``)
     - 1.0000
     - 1.0000
     - 1.0000
   * - load step 0.1 to 5 mA, model and transistors (``model_step_uv``, ``transistor_step_uv``)
     - -38.90 and -39.38 uV
     - -36.07 and -35.93 uV
     - -103.71 and -116.71 uV
   * - agreement, in units of the larger of 0.3 mV and 25 % (``agreement_ratio``)
     - 0.0016
     - 0.00045
     - 0.043
   * - line regulation, model and transistors (``model_line_uv_per_v``)
     - 88.0 and 87.9 uV/V
     - 111.1 and 96.6 uV/V
     - 113.4 and 114.3 uV/V
   * - VOUT at 1 mA, model and transistors (``model_vout_v``)
     - 1.20021 and 1.20021 V
     - 1.20028 and 1.20028 V
     - 1.20013 and 1.20014 V
   * - output noise, model and .noise (``model_noise_uvrms``)
     - 24.02 and 24.00 uVrms
     - 20.45 and 20.43 uVrms
     - 28.19 and 28.18 uVrms
   * - VOUT sigma from mismatch, model (``model_sigma_mv``)
     - 3.13 mV
     - 2.89 mV
     - 3.36 mV

Typical curves
--------------

Each plot is drawn by ``make plots`` (``scripts/plots.py``) from typical-corner runs (tt,
3.3 V, 27 C) of the project's benches with the core extracted.

.. image:: plots/startup.png
.. image:: plots/load_step.png
.. image:: plots/loop.png
.. image:: plots/line_regulation.png
.. image:: plots/load_regulation.png
.. image:: plots/noise.png
.. image:: plots/vin_step.png
.. image:: plots/mode_change.png
.. image:: plots/short.png

The drawn core (``make layout``), 201.5 x 587.0 um:

.. image:: plots/core_layout.png

The error amplifier and its port from the textbook
--------------------------------------------------

The error amplifier is the symmetric OTA with cascode mirrors of "CMOS transconductance
amplifier, OTA", chapter 4, section 4.1.3 (Fig. 4.3b). ``doc/loop_analysis.rst`` derives the
loop, and the ``ota`` bench measures the amplifier as built. These are the changes from the
textbook form and their reasons.

- Input pair in weak inversion. The pair runs at 0.1 uA/um (gm/ID near 16) rather than in
  strong inversion, because at ss and -40 C a pair near gm/ID 8 would need a VGS of 1.14 V and
  leave the tail no headroom under a 1.2 V input. The tail's VDS stays at least 0.10 V above
  its VDSAT (slow, -40 C).
- The OTA drives a Miller-compensated gate, not a load capacitance. In the textbook the load
  capacitance sets the dominant pole of a single stage. Here the OTA's output is the pass
  gate, the pass device is a second gain stage loaded by 200 pF, and Cc (12.9 pF) with Rz
  (4.42 kOhm) splits the poles. The unity-gain frequency is beta Gm / (2 pi Cc), kept below
  the light-load output pole, and the zero from Rz sits just above it.
- Mirror factor as built. The mirrors are six fingers against two, but B as built is 2.73 to
  2.88, because each copy sits at a VSD of 0.22 to 0.38 V under its cascode while its diode
  has 1.0 to 1.27 V. The largest output current is B as built times the tail current (21.6 uA
  at typical). The textbook's G = B gm1 holds within 1.1 % with B as built.
- Cascode output resistance with body effect. The textbook's gm ro ro reads 23 and 27 % low on
  the two output sides, because it leaves out the cascodes' body transconductance. With it,
  the output resistance is 86.3 and 128 MOhm a side at typical, 49.8 MOhm together, and the
  DC gain Gm Ro is 78.8 dB.
- Poles, zero and slew re-derived for the loop. The light-load output pole, gm_p / (2 pi C_L)
  at 0.1 mA and 125 C, is the binding case. The OTA's Gm corner (22.3 to 27.6 MHz) and the
  divider's 40 kOhm against the input gate (near 12 MHz) add excess phase, and at 5 mA the
  loop gain above the zero flattens at beta Gm Rz, which sets the gain margin. The gate slews
  at B I_A / (Cc + C_g), which bounds the load step.

Not met and not run
-------------------

The rejection at 1 MHz, a stretch row, is not met: 5.9 dB at slow, -40 C against 20 dB (9.0 dB
at typical, 12.3 dB at best), run at both temperature ends of every corner; before the edge
injector it was 3.7 dB at worst. The injector makes the gate follow VIN at 1 MHz only in part
(its gain is 0.83 of the gate's capacitance and its pole near 2 MHz), and the pass device's
output conductance alone, 0.31 mS at 1 mA against the 200 pF's 800 Ohm at 1 MHz, bounds the
rejection near 12 dB (``doc/loop_analysis.rst``). The row is printed and gates nothing, and it
stands in ``signoff/pending``. In the 1.2 V range the stretch row ``overshoot12_scaled``
prints the overshoot against the 100 mV that a limit scaled with the output would give and is
not met (110.8 mV at slow, 125 C); the row that gates, ``overshoot12``, keeps the
specification's 150 mV, and a smaller excursion would need a faster loop than the 200 pF and
the crossover allow in either range (``doc/design_review.rst``). It also stands in
``signoff/pending``. Every other row of the specification and of the project is met.

These were not run or are not covered:

- The pass device, the Miller branch, the divider, the output discharge, the current limit and
  the blocks of the 1.2 V range (``select``, ``piece``, ``pulldown``) are not drawn. They are
  simulated from their schematics with estimated wire loads of 5 to 20 fF. The limit's sense
  device shares the pass device's source in the schematic; drawn, the strap between them enters
  its gate-source voltage, and the straps must carry the shorted current.
- A short is judged at 1 mA only, and the limit's current and its release with 10 samples in the
  1.8 V range; the 1.2 V range's short rows run nominal devices. The first 100 ns of a short
  (the peak of 29 to 59 mA in the sign-off run) are outside ``short_current``'s window and are not a row.
- OLERA has no thermal shutdown, and the heating of a sustained short is not simulated.
- Antenna and density rules are not run on the core, and no check compares the voltage across
  each device with its rating. Every device is a 5 V device on a rail of at most 3.6 V.
- ``core_start`` runs without mismatch; the rows with ``samples`` run 30 fixed-seed samples
  at each corner and temperature end (``uvlo_park`` and the 1.8 V range's short rows 10, and
  ``limit_headroom`` and ``limit_headroom12`` 10 at slow, -40 C only).
- Recovery from deep dropout with ``ready`` high cannot be reached, because the lockout turns
  the regulator off first (see Dropout). ``make modes`` records ``vin_recovery``, which
  reports that, and no row judges it. The brown-out and dip rows judge the restart instead.
- VIN steps and sags with edges faster than 1 us are not rows. ``make modes`` records steps
  with 0.5 and 0.2 us edges, sags to 2.0 V with 1 and 0.2 us edges and dips to 1.7 V with
  0.2 us edges, and VOUT leaves the 2 % band in every step and sag among them (Undervoltage
  lockout, dips and brown-out). Steps outside 2.4 to 3.6 V are not run.
- The edge injector's two standing currents (2.6 uA each at typical) mismatch, which widens the
  spread of VOUT: 4.85 mV sigma over 30 samples of ``function`` at typical, against 3.61 mV on
  the design before it (``signoff sim``, extracted core), and the largest ``vout_high`` sample
  is 1.8190 V against 1.8115 V before. The noise of its output currents reaches the gate as
  well: ``noise`` at typical, 125 C reads 44.7 uVrms against 39.1 uVrms without the injector
  (schematic, ngspice).
- A reference that falls away while the regulator runs is not a row.
- In the 1.2 V range, dropout, the lockout and its dips, brown-out, VIN steps, the rejection at
  1 MHz, the reference's late or slow arrival and the rows with EN low other than
  ``sel_disabled`` are not run; they run in the 1.8 V range only (Output range).
- The model's VOUT sigma comes from 30 mismatch copies of the core at each corner's own
  temperature, while the ``regulation`` samples run at -40 and 125 C; a sigma from 30 draws is
  good to about 13 %.
- Where ngspice's operating-point ladder fails, a bench falls back to a 60 us transient from
  zero (``doc/failures.rst``); every bench checks the ground current and, where it matters,
  REFSS and VOUT after it, and prints a failing figure if the bias is dead.
- ngspice has no noise in transient analysis, so the noise figures come from ``.noise``.
