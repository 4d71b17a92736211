OLERA datasheet
===============

OLERA is a capless low-dropout regulator in the SKY130 5 V devices. It turns a 2.4 to 3.6 V
rail into 1.8 V for loads of 0.1 to 5 mA, with 200 pF of on-chip MIM capacitance as its only
output capacitor, from -40 to 125 C. A symmetric CMOS OTA compares the divided output with
a 1.2 V reference and drives the gate of a common-source PMOS pass device. A Miller capacitor
with a nulling resistor, from VOUT to the gate, compensates the loop. A beta-multiplier
biases the OTA, and an undervoltage lockout and a soft-start sequence the output.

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

``bias``, ``softstart`` and ``ota`` form ``core``, which is drawn by ``layout/core.py`` and
simulated as its extracted netlist. The pass device, the Miller branch and the divider are
simulated from their schematics.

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
       only, apart from the soft-start capacitor's charge after release
   * - VOUT
     - output
     - 1.8 V, 0.1 to 5 mA; place 200 pF of cap_mim_m3_1 at the pin

Operating range
---------------

OLERA is specified for VIN from 2.4 to 3.6 V, loads from 0.1 to 5 mA and junction
temperatures from -40 to 125 C. Every figure below was run at three corners, and each row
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
``ready`` rises once the bias current is above half its design value and VIN is above the
undervoltage threshold. Until then the OTA's output holds the pass gate at VIN, so VOUT stays
near 0 V, and the soft-start capacitor Css (20 pF) is held at zero with its resistor opened
from VREF. When ``ready`` rises, REFSS charges towards VREF through Rss (25 kOhm) and the
10 kOhm source, with a time constant near 1 us, and VOUT follows at 1.5 times REFSS. VOUT's
target rises more slowly than VIN can carry it, so the OTA does not wind up, and the output
peaks at most 29 mV above 1.8 V (1.8287 V, fast, 5 mA, 125 C).

EN rising with VIN already present repeats the same sequence. EN low turns the bias off, pulls
the gate to VIN and resets Css. OLERA then draws at most 1 uA.

Undervoltage lockout and brown-out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A comparator in ``bias`` compares a divided VIN with VREF. Its rising threshold is 1.95 to
1.99 V and its falling threshold about 35 mV lower, over every corner, both temperature ends
and 30 mismatch samples each. While VIN is between the thresholds ``ready`` keeps its state.
When VIN falls below the falling threshold, the regulator turns off as with EN low, and when
VIN returns it restarts through the soft-start.

Dropout
~~~~~~~

At VIN = 2.1 V and 5 mA the output is still in regulation at every corner (1.7999 V at slow,
both temperature ends), with the gate at 0.67 to 0.86 V. Deeper dropout, with the gate at its
floor and ``ready`` high, cannot be reached: at 5 mA the lockout turns the regulator off at
1.935 to 1.939 V, while the gate is still at 0.40 to 0.61 V (``make modes``,
``vin_recovery``). Recovery from a low VIN is
therefore a restart through the soft-start, as for a brown-out.

Logic
~~~~~

OLERA has no clocked logic. EN acts through transistor inverters and switches inside ``bias``
and ``ota``, which are simulated as transistors in every bench. There is no logic bench,
reset test or digital flow to look for.

Characteristics
---------------

Every figure in these tables is from ``signoff run signoff/olera.toml`` (run with ``--release`` on 2026-12-25) with the core
drawn and extracted and the pass device, Miller branch and divider from their schematics,
except ``tail_headroom``, which comes from the OTA's schematic bench, and ``core_start``,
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
     - 1.7933 to 1.8114 V
     - 1.7932 V (slow, 125 C)
     - 1.8115 V (slow, 125 C)
     - 24.5 mV
   * - VOUT at 1 mA after start-up (``function``)
     - 1.764 to 1.836 V
     - 1.8002 V
     - 1.8000 V (slow)
     - 1.8004 V (fast)
     - 35.6 mV
   * - loop phase margin, 0.1 and 5 mA, -40, 27 and 125 C (``phase_margin``)
     - at least 45 deg
     - 55.3 deg
     - 50.8 deg (fast, 0.1 mA, 125 C)
     - 99.4 deg
     - 5.8 deg
   * - undershoot, 0.1 to 5 mA in 1 us (``undershoot``)
     - at most 150 mV
     - 94.7 mV
     - 55.7 mV
     - 103.0 mV (slow, 125 C)
     - 47.0 mV
   * - overshoot, 5 to 0.1 mA in 1 us (``overshoot``)
     - at most 150 mV
     - 97.8 mV
     - 58.5 mV
     - 113.5 mV (slow, 125 C)
     - 36.5 mV
   * - DC line rejection, 2.4 to 3.6 V at 5 mA (``line_rejection``)
     - at least 46 dB
     - 74.8 dB
     - 73.5 dB (fast, 125 C)
     - 79.1 dB
     - 27.5 dB
   * - VOUT at VIN 2.1 V and 5 mA, slow, -40 and 125 C (``dropout``)
     - at least 1.76 V
     - 
     - 1.7999 V
     - 1.7999 V
     - 39.9 mV
   * - start-up, VIN 0 to 3.3 V in 10 us, time to stay within 2 % (``startup_settle``)
     - at most 20 us
     - 9.36 us
     - 8.12 us
     - 10.64 us (slow, 5 mA, -40 C)
     - 9.4 us
   * - start-up peak (``startup_peak``)
     - at most 1.9 V
     - 1.8279 V
     - 1.8001 V
     - 1.8287 V (fast, 5 mA, 125 C)
     - 71 mV
   * - bias start-up against a forced-live point (``bias_start``)
     - at most 12 us
     - 4.67 us
     - 3.62 us
     - 6.42 us (slow, -40 C)
     - 5.6 us
   * - core start-up, its VIN current against a forced-live point (``core_start``, core configuration)
     - at most 12 us
     - 6.08 to 7.37 us
     - 5.55 us
     - 9.94 us (slow, 125 C)
     - 2.06 us
   * - ground current at 0.1 mA, typical (``ground_current``)
     - at most 80 uA
     - 50.4 uA
     - 
     - 
     - 29.6 uA
   * - model against transistors, 0.1 to 5 mA load step (``model_agreement``)
     - at most 1
     - 2.0e-5
     - 3.2e-6 (slow)
     - 2.0e-5 (typical)
     - 1.0
   * - output noise, 10 Hz to 100 kHz, 1 mA (``noise``, stretch)
     - at most 60 uVrms
     - 29.6 uVrms
     - 26.5 uVrms (slow)
     - 33.7 uVrms (fast)
     - 26.3 uVrms
   * - rejection at 1 MHz (``psrr_1mhz``, stretch)
     - at least 20 dB
     - 5.1 dB
     - 4.1 dB (slow)
     - 5.9 dB (fast)
     - missed by 15.9 dB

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
     - 13.2 dB
     - 13.2 dB (typical, 5 mA, 125 C)
     - 23.4 dB
     - 3.2 dB
   * - OTA tail VDS above VDSAT, OTA schematic bench (``tail_headroom``)
     - at least 0.05 V
     - 0.109 V
     - 0.103 V (slow, -40 C)
     - 0.151 V
     - 53 mV
   * - start-up with VREF rising with VIN (``tracking_startup_settle``)
     - at most 20 us
     - 12.57 us
     - 10.73 us
     - 14.11 us (slow)
     - 5.9 us
   * - peak on VIN ramps of 30 us, 66 us and 1 ms at 0.1 mA (``slow_ramp_peak``)
     - at most 1.9 V
     - 1.8128 V
     - 1.8000 V
     - 1.8128 V (typical, 30 us)
     - 87 mV
   * - EN rising with VIN at 2.4 V, time to settle (``en_rise_settle``)
     - at most 20 us
     - 4.20 us
     - 3.07 us
     - 7.02 us (slow, 5 mA)
     - 13.0 us
   * - EN rising with VIN at 2.4 V, peak (``en_rise_peak``)
     - at most 1.9 V
     - 1.8001 V
     - 1.8000 V
     - 1.8002 V
     - 100 mV
   * - VOUT at the end of 40 us with EN low (``disabled_off_vout``)
     - at most 50 mV
     - 0.0048 mV
     - 
     - 0.014 mV (fast, 125 C)
     - 50 mV
   * - VIN current at the end of 40 us with EN low (``disabled_supply``)
     - at most 1 uA
     - 12.8 nA
     - 0.45 nA
     - 20.0 nA (fast, 125 C)
     - 0.98 uA
   * - rising undervoltage threshold, 30 samples at -40 and 125 C (``uvlo_rise``)
     - at most 2.05 V
     - 1.9553 to 1.9918 V
     - 1.9550 V
     - 1.9924 V (slow)
     - 58 mV
   * - undervoltage hysteresis, same samples (``uvlo_hysteresis``)
     - at least 20 mV
     - 33.4 to 38.6 mV
     - 32.9 mV (fast)
     - 39.5 mV
     - 12.9 mV
   * - ``ready`` changes with VIN held at 1.86 to 1.98 V (``uvlo_park``)
     - at most 1
     - 0
     - 0
     - 0
     - 1
   * - VREF pin current while held (``vref_held``)
     - at most 10 nA
     - 0.013 nA
     - 0.010 nA
     - 0.054 nA (fast)
     - 9.9 nA
   * - VREF pin current once settled (``vref_settled``)
     - at most 10 nA
     - 0.0032 nA
     - 0.0013 nA
     - 0.57 nA (fast)
     - 9.4 nA
   * - brown-out to 1.8 V and back, time to settle (``brownout_settle``)
     - at most 20 us
     - 3.36 us
     - 2.72 us
     - 5.00 us (slow, 5 mA)
     - 15.0 us
   * - brown-out peak (``brownout_peak``)
     - at most 1.9 V
     - 1.8002 V
     - 1.8001 V
     - 1.8004 V (fast)
     - 96 mV

``make crossings`` ran each block's shortest bench once more at six crossings of process,
supply, temperature and passives (``doc/crossings.txt``). Every figure there meets its row's
limit. The least margins there were a phase margin of 51.5 deg (ss, 125 C, low passives,
0.1 mA), a core start-up of 10.56 us (ff, 125 C, VIN 2.1 V) and a start-up with a rising
reference of 15.45 us (ss, -40 C, 2.4 V).

The model (``model/``, the ``model`` bench) takes its parameters from block simulations at the
same corner and predicts the static error and the noise:

Each column is one corner of the same ``signoff run``. The model reads the OTA's offset at the
gate voltage that carries each load, so its step follows the loop's own equation, dVOUT =
dVos / beta, and it agrees with the transistors to a few nanovolts. Taking the OTA as one
Gm Rout instead misses by 0.4 to 0.6 uV, because the OTA's gain changes over the 0.3 V gate
swing. The line regulation differs by up to 2.2 %, since the model takes its supply and gate
terms at one VIN. The noise differs by less than 0.2 %, since the model takes the closed-loop
gain as 1/beta up to 100 kHz and leaves out the pass device's own noise. The model's sigma is
10 to 25 % above the samples' because a sigma from 30 draws is good to about 13 % and the
model runs at each corner's own temperature. Over 100,000 draws of its own parameters the
model stays within the specification's 36 mV every time (``make model-records``,
``doc/model_runs.txt``).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - load-regulation step, 0.1 to 5 mA, model (``model_step_uv``)
     - -49.49 uV
     - -44.98 uV
     - -131.55 uV
   * - the same step from the transistors, same run (``transistor_step_uv``)
     - -49.50 uV
     - -44.98 uV
     - -131.55 uV
   * - the step from Gm Rout alone, at 0.1 mA (``model_step_linear_uv``)
     - -50.09 uV
     - -45.52 uV
     - -131.15 uV
   * - agreement, in units of the larger of 0.3 mV and 25 % (``agreement_ratio``)
     - 2.0e-5
     - 3.2e-6
     - 6.1e-6
   * - line regulation, model and transistors (``model_line_uv_per_v``)
     - 139.0 and 141.3 uV/V
     - 113.2 and 110.9 uV/V
     - 207.3 and 212.0 uV/V
   * - VOUT at 1 mA, model and transistors (``model_vout_v``)
     - 1.80020 V, both
     - 1.80003 V, both
     - 1.80045 V, both
   * - output noise, model and .noise (``model_noise_uvrms``)
     - 29.57 and 29.55 uVrms
     - 26.58 and 26.54 uVrms
     - 33.73 and 33.71 uVrms
   * - VOUT sigma from mismatch, model (``model_sigma_mv``)
     - 5.15 mV
     - 5.03 mV
     - 5.40 mV
   * - VOUT sigma of the 30 ``regulation`` samples at -40 and 125 C
     - 4.14 and 4.61 mV
     - 4.21 and 4.67 mV
     - 4.07 and 4.53 mV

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

The drawn core (``make layout``), 193.3 x 446.5 um:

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
  at 0.1 mA and 125 C, is the binding case. The OTA's Gm corner (22.3 to 27.5 MHz) and the
  divider's 40 kOhm against the input gate (near 12 MHz) add excess phase, and at 5 mA the
  loop gain above the zero flattens at beta Gm Rz, which sets the gain margin. The gate slews
  at B I_A / (Cc + C_g), and the load step is the row with least margin.

Not met and not run
-------------------

The rejection at 1 MHz, a stretch row, is not met: 4.1 dB at slow against 20 dB (5.1 dB at
typical). At 1 MHz the Miller capacitor holds the gate to VOUT, so the VIN ripple appears across
the pass device's gate and source. A VIN-referred path into the gate would be needed, and it is
not built. The row is printed and gates nothing, and it stands in ``signoff/pending``. Every
other row of the specification and of the project is met.

These were not run or are not covered:

- The pass device, the Miller branch and the divider are not drawn. They are simulated from
  their schematics with estimated wire loads of 10 fF.
- Antenna and density rules are not run on the core, and no check compares the voltage across
  each device with its rating. Every device is a 5 V device on a rail of at most 3.6 V.
- ``core_start`` runs without mismatch; the rows with ``samples`` run 30 fixed-seed samples
  at each corner and temperature end.
- Recovery from deep dropout with ``ready`` high cannot be reached, because the lockout turns
  the regulator off first (see Dropout). ``make modes`` records ``vin_recovery``, which
  reports that, and no row judges it. The brown-out rows judge the restart instead.
- The model's VOUT spread is 5.0 to 5.4 mV (one sigma) against 4.1 to 4.7 mV from the 180
  ``regulation`` samples: a sigma from 30 draws is good to about 13 %, and the model runs at
  each corner's own temperature while the samples run at -40 and 125 C.
- In some ``regulation`` samples ngspice reached the first operating point only by its
  transient fallback. Every such sample still passes the bench's ground-current check, and
  its VOUT figures come from the DC sweep that follows.
- ngspice has no noise in transient analysis, so the noise figures come from ``.noise``.
