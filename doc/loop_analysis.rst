Loop analysis
=============

OLERA's loop has two gain stages. The symmetric OTA is a transconductor Gm = B gm1 whose
output node is the pass gate. The pass device is the second stage, with transconductance
gm_p, loaded by the divider, the load and C_L = 200 pF. The Miller branch, Rz in series with
Cc, runs from the gate to VOUT. This is not the textbook use of the symmetric OTA, where the
load capacitance compensates a single stage, so the poles, the zero and the slew limits are
derived here for this loop.

The table of the error amplifier below is from the ``ota`` bench after the tail units were
widened to W = 8 um. The rest of the page was computed before that change, before the core
was drawn and before the current limit was added; the change moved the lowest phase margin from
51.0 to 50.8 deg (``loop``, fast, 0.1 mA, 125 C, extracted core), and with the limit it is
50.4 deg in the sign-off run of 2026-12-26. Every figure is from the schematic unless it says so. Two benches make
them:

- ``ota`` is a bench of the schematics of ``bias`` and ``ota``, with the pass device, the
  Miller branch, the divider and the load as the OTA's next stage. A DC servo through the
  divider sets both inputs at the regulating point (1.2 V common mode) and the output where
  the pass device carries the load, and is then frozen. It reads device values, so it runs
  on the schematic only.
- ``loop`` breaks the assembled regulator at VFB and prints the loop gain, its margins, and
  Cc and Rz from a replica of ``comp`` at the same corner.

Both were run with ``signoff sim signoff/olera.toml BENCH --corner CORNER --samples 0``
(``--at temp=-40,27,125 --at iload=100u,5m`` for ``ota``). Predictions are hand calculations
from those figures with the equations below.

The error amplifier as built
----------------------------

The OTA is the symmetric cascode OTA of "CMOS transconductance amplifier, OTA", chapter 4,
section 4.1.3 (Fig. 4.3b). The textbook gives its transconductance as G = B gm1 (4.33), its
gain as K_V = G R_o (4.34) with the cascodes raising R_o by 1 + gm ro, its non-dominant poles
as gm4 / (2 pi C_n5) for the PMOS mirrors and gm7 / (2 pi C_n6) for the NMOS mirror, which
acts on half of the signal and so brings a zero at twice its pole (4.37), and its slew rate as
B I_A / (C_L + C_n7). The table holds what the ``ota`` bench prints at 0.1 mA, each corner at
its own temperature.

.. list-table::
   :header-rows: 1

   * - figure (``ota`` print)
     - typical, 27 C
     - slow, -40 C
     - fast, 125 C
   * - tail current (``tail_current_ua``)
     - 7.66 uA
     - 5.26 uA
     - 11.2 uA
   * - tail VDS above VDSAT (``tail_margin_v``)
     - 0.126 V
     - 0.103 V
     - 0.146 V
   * - mirror factor as built (``b_factor``)
     - 2.81
     - 2.73
     - 2.88
   * - mirror VSD against diode VSD
     - 0.29 against 1.15 V
     - 0.22 against 1.27 V
     - 0.38 against 1.00 V
   * - input device gm1 (``gm_pair_us``)
     - 62.5 uS
     - 57.6 uS
     - 65.5 uS
   * - Gm at low frequency (``gm_us``)
     - 175 uS
     - 156 uS
     - 186 uS
   * - Gm 3 dB corner (``gm_corner_mhz``)
     - 25.0 MHz
     - 23.0 MHz
     - 26.2 MHz
   * - mirror poles from gate capacitance, PMOS and NMOS
     - 34.3, 45.1 MHz
     - 31.2, 43.0 MHz
     - 37.1, 44.7 MHz
   * - output resistance, PMOS side (``rout_source_mohm``)
     - 86.3 MOhm
     - 151 MOhm
     - 20.5 MOhm
   * - output resistance, NMOS side (``rout_sink_mohm``)
     - 128 MOhm
     - 114 MOhm
     - 90.0 MOhm
   * - output resistance together (``rout_mohm``)
     - 49.8 MOhm
     - 64.9 MOhm
     - 13.9 MOhm
   * - gm ro ro of both sides together (``rout_textbook_mohm``)
     - 38.8 MOhm
     - 48.2 MOhm
     - 12.7 MOhm
   * - DC gain Gm R_o (``gain_db``)
     - 78.8 dB
     - 80.1 dB
     - 68.2 dB
   * - largest output current, source and sink (``iout_source_ua``, ``iout_sink_ua``)
     - 21.6, 21.0 uA
     - 14.6, 13.9 uA
     - 31.1, 30.4 uA

The mirrors are six fingers against two, but B as built is 2.73 to 2.88, not 3. Each copy
sits at a VSD of 0.22 to 0.38 V under its cascode, against 1.0 to 1.27 V across its diode, and
at L = 2 um the channel-length modulation of that difference costs 4 to 9 %. The textbook's
G = B gm1 then holds within 1.1 % when B is taken as built. The largest output current is
close to B as built times the tail current, 21.6 uA at typical, not the 24 uA that B = 3 and
the design's 8 uA tail would give.

Each output side is a cascode, and its resistance is ro_c + ro_m + (gm_c + gmb_c) ro_c ro_m.
The textbook's gm ro ro leaves out the cascode's body transconductance, which is 0.29 gm on
the PMOS side and 0.33 gm on the NMOS side at typical, so it reads 23 % and 27 % low on the
two sides (66 and 94 MOhm against 86 and 128 MOhm). The bench measures each side from a
40 mV sweep of the held output, and the sum above agrees with it within 0.1 %. The PMOS side
loses most at 125 C, where its resistance falls to 20.5 MOhm at the fast corner.

The Gm corner is lower than both mirror poles, because those count only the gate capacitance
of each diode and its copy. The drain junctions of the large mirror and cascode devices and
the wire estimates add to the mirror nodes. The measured corner is therefore the figure that
the loop model below uses for the OTA's own excess phase.

Small-signal model
------------------

The loop is broken at VFB, so the feedback factor is the divider's beta = 2/3. C_g is the
total capacitance at the gate: the pass device's C_gg (0.54 pF at 0.1 mA and 0.78 pF at
5 mA, ``cgg_pass_pf``) plus an estimate of 0.11 pF for the OTA's output drains and the wire
estimates. Above the dominant pole, and with the usual pole splitting, the loop gain is

.. math::

   T(s) \approx \frac{\beta G_m}{s C_c}
   \cdot \frac{1 + s/\omega_z}{(1 + s/\omega_2)(1 + s/\omega_3)}
   \cdot \frac{1}{(1 + s/\omega_{gm})(1 + s/\omega_{in})}

with

.. math::

   \omega_u &= \beta G_m / C_c \\
   \omega_2 &= \frac{g_{m,p} C_c}{C_c C_L + C_c C_g + C_g C_L} \\
   \omega_z &= \frac{1}{C_c (R_z - 1/g_{m,p})} \\
   \omega_3 &\approx \frac{1}{R_z C_g} \\
   \omega_{in} &= \frac{1}{R_{div} (C_{in} + 10\,\mathrm{fF})}

omega_gm is the OTA's Gm corner from the table. omega_in is the pole of the divider's
Thevenin resistance R_div = 40 kOhm against the input device's C_gg (0.32 to 0.33 pF,
``cgg_pair_pf``) and the 10 fF wire estimate at VFB, near 12 MHz. It is outside the OTA but
inside the loop, and it sets the gain margin as much as the OTA does. C_L is 200 pF at
typical and moves with the MIM corner like Cc (178 pF at fast, 224 pF at slow).

The DC loop gain is beta Gm R_o gm_p / (gds_p + 1/R_div), which the ``loop`` bench prints as
``dc_gain_db`` (105 dB at typical, 0.1 mA, 27 C).

Light load at 125 C
-------------------

At 0.1 mA the pass device is in weak inversion, so gm_p is close to I/(n UT) and falls as
the temperature rises. The output pole omega_2 then sits close to the crossover. The fast
corner at 125 C has the lowest gm_p (1.59 mS) against a high Gm (184 uS) and the smallest
Cc, so it is the binding case for phase margin. Two choices follow from it:

- Cc sets beta Gm / (2 pi Cc) near the light-load output pole: 1.43 MHz against 1.51 MHz at
  typical, and 1.71 MHz against 1.34 MHz at the fast corner and 125 C, where Cc is 11.4 pF.
  The output pole then takes about 40 degrees at the crossover.
- Rz puts a left-half-plane zero above that pole, which returns part of the phase the pole
  takes: 3.2 MHz at typical and 4.1 MHz at the fast corner, with Rz at 4.42 and 4.03 kOhm.

Cc is smaller than the first cut's 17.7 pF because the load step needs the higher crossover
(see ``doc/failures.rst``). The phase margin at the fast corner and 125 C fell from 66 to
53.5 degrees with it, which stays above the plan's 50 degrees.

Heavy load
----------

At 5 mA the output pole moves to about 23 MHz, far above the crossover, and the zero is left
alone near 3 MHz. Above the zero the Miller branch is resistive, and the loop gain flattens
at

.. math::

   |T| \approx \beta G_m R_z = \omega_u / \omega_z

until the input pole, the OTA's Gm corner and the output pole roll it off. If this plateau
is above 0 dB, the crossover moves up to where that phase lag is large. The first cut had
beta Gm R_z = +1.7 dB (Cc = 12 pF, Rz = 10 kOhm) and only 4.1 dB of gain margin at 5 mA.
With Rz = 4.42 kOhm the plateau is at -5.8 dB, and the gain margin is 12.9 dB at worst. The
ratio omega_u / omega_z is fixed by the crossover and the zero, not by the absolute size of
Cc, so the zero cannot be moved down to the light-load pole without raising this plateau.

The 1.2 V range
---------------

In the 1.2 V range VFB is VOUT, so beta is 1 and the loop gain is 1.5 times that of the
1.8 V range. With Cc alone the crossover beta Gm / (2 pi Cc) would move up by 1.5 to the light-load
output pole and beyond, and the plateau beta Gm Rz of the heavy load would rise by 3.5 dB.
The Cc piece switches a branch of 0.5 Cc in series with 2 Rz in parallel with the Miller
branch. Both branches have the time constant Rz Cc, so together they act as 1.5 Cc in series
with Rz / 1.5, and

.. math::

   \omega_u &= \frac{1 \cdot G_m}{1.5\, C_c} = \frac{(2/3)\, G_m}{C_c} \\
   \omega_z &= \frac{1}{1.5\, C_c (R_z / 1.5 - 1/g_{m,p})} \approx \frac{1}{C_c R_z} \\
   |T|_{plateau} &\approx 1 \cdot G_m \frac{R_z}{1.5} = \frac{2}{3} G_m R_z

so the crossover, the zero and the plateau stay where the 1.8 V range has them. The output pole
omega_2 is close to gm_p / C_L in both ranges, and the Rz pole omega_3 moves up by 1.5. The
piece's transmission gate (166 Ohm at typical, 2.75 kOhm at ss, -40 C and VIN 2.4 V, from
operating points of the schematic cell) is part of its 2 Rz.

The divider's pole omega_in changes. With the bottom switch open, the upper 60 kOhm unit
carries no current but still feeds VFB, against the input device's gate and the lower units'
capacitance, which now hang from VFB without the bottom's short. On the ``loop`` bench
(``signoff sim``, core extracted) that pole took the phase margin to 42.7 deg at fast, 125 C, 0.1 mA, with the piece in. A
transmission gate that shorts the upper unit in the 1.2 V range moves it out of the loop's
band; it carries no DC current, so its resistance sets no error.

The ``loop`` bench in the 1.2 V range (``phase_margin12`` and ``gain_margin12``, every corner,
0.1 and 5 mA, -40, 27 and 125 C, core extracted, ``signoff run`` of 2026-12-26) gives a phase
margin of 52.2 deg at worst (fast, 0.1 mA, 125 C), against 50.4 deg in the 1.8 V range, and a
gain margin of 12.8 dB (slow, 5 mA, 125 C), against 12.9 dB.

Prediction against the bench
----------------------------

.. list-table::
   :header-rows: 1

   * - case
     - quantity
     - predicted
     - ``loop`` bench
   * - typical, 0.1 mA, 27 C
     - beta Gm / (2 pi Cc)
     - 1.43 MHz
     -
   * -
     - output pole f_2, zero f_z, Rz pole f_3
     - 1.51, 3.16, 56 MHz
     -
   * -
     - unity-gain frequency
     - 1.19 MHz
     - 1.16 MHz
   * -
     - phase margin
     - 62.5 deg
     - 62.0 deg
   * -
     - gain margin
     - 28.4 dB
     - 23.7 dB
   * - typical, 5 mA, 27 C
     - output pole f_2
     - 23 MHz
     -
   * -
     - unity-gain frequency
     - 1.62 MHz
     - 1.52 MHz
   * -
     - phase margin
     - 102 deg
     - 101 deg
   * -
     - gain margin
     - 18.3 dB
     - 13.0 dB
   * - fast, 0.1 mA, 125 C
     - output pole f_2, zero f_z
     - 1.34, 4.10 MHz
     -
   * -
     - unity-gain frequency
     - 1.28 MHz
     - 1.25 MHz
   * -
     - phase margin
     - 53.4 deg
     - 53.5 deg
   * - slow, 0.1 mA, 125 C
     - output pole f_2, zero f_z
     - 1.05, 2.39 MHz
     -
   * -
     - unity-gain frequency
     - 0.87 MHz
     - 0.85 MHz
   * -
     - phase margin
     - 62.9 deg
     - 62.0 deg
   * - fast, 5 mA, -40 C
     - gain margin
     - 18.9 dB
     - 13.1 dB

The unity-gain frequency agrees within 7 % and the phase margin within 2 degrees. The
predicted gain margin is 4 to 6 dB too high, because the phase reaches -180 degrees at 7 to
20 MHz in the bench and at 11 to 24 MHz in the model. The likely causes are above 10 MHz,
where a single pole at the Gm corner understates the OTA's phase and the model leaves out
the pass device's gate-drain capacitance. This is why the gain margin, not the
phase margin, is watched at heavy load, and why it has a row of its own.

How the bench measures the loop
-------------------------------

The ``loop`` bench breaks the loop at VFB and injects there twice, once as a voltage in
series and once as a current into the divider side, and combines the two ratios
(Middlebrook's method). A voltage injection alone assumes that the divider's 40 kOhm source
is small against the input pair's gate impedance, and with the input pole near 12 MHz it is
not. Above 10 MHz the error made the voltage ratio rise again above 0 dB, which looked like a
second crossover. The bench therefore counts the 0 dB crossings and prints a failing phase
margin unless there is exactly one.

A failed operating point in ngspice silently becomes a transient one, so the bench prints
failing margins unless its operating point is in regulation: VOUT within 36 mV of 1.8 V,
the soft-start net REFSS within 1 mV of the VREF pin, and the ground current (VIN current
less the load current) at least 25 uA. A dead bias leaves only the divider's 10 uA. The
``psrr``, ``noise``, ``quiescent`` and ``load_step`` benches apply the same three checks,
and none of these benches reads a device value, so they run unchanged on an extracted core.

Slew limits
-----------

The OTA can give at most its ``iout_source_ua`` into the gate, 21.6 uA at typical. The tail
follows the PTAT bias, so at ss and -40 C the OTA sources 14.6 uA and sinks 13.9 uA.

Two events ask for current:

- While VIN ramps 0 to 3.3 V in 10 us, the gate must follow VIN with VOUT held, which takes
  Cc dVIN/dt = 14.4 pF x 0.33 V/us = 4.7 uA at the slow corner, where the MIM capacitance is
  high.
- A 0.1 to 5 mA load step moves the pass gate by about 0.33 V (VSG 0.90 V to 1.24 V, pfet_tt
  at L = 0.5 and 1000 um) in roughly 1 us, which takes (Cc + C_g) x 0.33 V/us, about 4.5 uA
  at typical.

In ``signoff sim signoff/olera.toml startup --corner slow``, the largest OTA output current
was 11.0 uA at 5 mA and -40 C and 12.7 uA at 125 C, against the 14.6 and 23.1 uA that the
``ota`` bench gives there. Neither event drives the OTA to its limit, so the load step is set by the loop's
bandwidth and not by slewing.

VIN steps and rejection above 100 kHz
-------------------------------------

Figures in this section are from ``signoff sim signoff/olera.toml BENCH --corner CORNER`` on
2026-12-25 with the core (bias, soft-start, OTA and edge injector) drawn and extracted, unless
they say schematic.

**The gate's charge per volt of VIN.** When VIN moves and VOUT is held, the pass device keeps
its current only if its VSG stays put, so the gate must move with VIN. The charge that takes
is the step times the gate's capacitance to every node that does not move with VIN:

- Cc, through Rz, to VOUT: 12.86 pF at typical and about 14.4 pF at slow, where the MIM is
  high;
- the pass device's gate to its drain, 0.20 to 0.22 pF: the pass device alone, its gate held
  at its operating VSG below VIN and its drain at 1.8 V, with VIN from 3.6 to 2.4 V in 1 us,
  passes that much gate current per V/s at 5 and 0.1 mA and every corner (ngspice on the
  schematic). Its gate-source and gate-well capacitance move with VIN and take nothing;
- the drains of the OTA's NMOS cascode and of the edge injector's NMOS cascode, and the
  gate's wiring to VSS (29.5 fF extracted): tens of fF.

That is about 13.1 pF at typical and 14.6 pF at slow, so a 1.2 V step in 1 us asks 15.7 and
17.5 uA of the gate, against the OTA's largest sink of 13.9 uA at slow, -40 C, which it gives
only with its pair fully steered, that is with VOUT already far from 1.8 V. The load step asks
(Cc + C_g) x 0.33 V/us, about 4.5 uA (Slew limits, above), so the VIN step is the larger event
by four. Without help, a VIN step from 2.4 to 3.6 V and back with 1 us edges moved VOUT by
888 mV at typical, 5 mA, -40 C (the design before this section, extracted core).

**The edge injector** (``cells/edge.spice``) senses dVIN/dt as the current of a 1.37 pF
capacitor from a node k to VSS. A PMOS diode from VIN charges k while VIN rises, and a PMOS
common gate, whose gate r2 is held to VIN, discharges it into an NMOS diode while VIN falls.
Each diode is mirrored eight to one into the gate through cascodes on the OTA's own ``pcas``
and ``ncas``, so the gate receives 8 x 1.37 = 10.9 pF times dVIN/dt: 13.1 uA of the 15.7 uA at
typical, and the OTA gives the rest with its input near balance. A quarter of each diode's
current also goes to the beta multiplier's PMOS gate, which otherwise lags VIN on a falling
edge and takes every bias current, the OTA's cascode bias with it, down by about 30 %.

The current depends on dVIN/dt only and not on the gate's voltage, so inside the loop it adds
no capacitance at the gate. A plain capacitor C_x from VIN to the gate passes
C_x d(VIN - V_gate)/dt instead; for the loop, with VIN still, that is C_x from the gate to
ground, and the loop model gives 42 deg at Cc/2 and 35 deg at Cc at fast, 125 C, 0.1 mA
(``doc/design_review.rst``, row 30). With the injector, ``loop`` at that case read 50.3 deg,
against 50.0 deg without it, and 12.8 dB of gain margin at worst (fast, 5 mA, 125 C); with the
current limit it reads 50.4 deg and 12.9 dB.

With the gate following VIN, Cc carries Cc dVIN/dt into VOUT, 15.4 uA at typical. That is a
current step at VOUT like a load change, and the loop removes it as it removes one: about
I / (2 pi f_u C_L) = 15.4 uA / (2 pi x 1.16 MHz x 200 pF), 10.6 mV. What remains comes from the
bias and the reference during the edge: REFSS has about 0.1 pF of wiring to nets that move with
VIN (50 fF to VIN, 22 fF to the soft-start driver's gate, 26 fF to ``hold``) against its 20 pF,
and sags by about 7 mV on a falling edge at slow, which VOUT carries times 1.5.

``vin_step`` (2.4 to 3.6 V and back, 1 us edges, 0.1 and 5 mA, both temperature ends), largest
excursion of VOUT from its settled value, as ``vin_step_excursion`` in the sign-off run of
2026-12-26:

.. list-table::
   :header-rows: 1

   * - corner
     - 0.1 mA, -40 C
     - 0.1 mA, 125 C
     - 5 mA, -40 C
     - 5 mA, 125 C
   * - typical
     - 72.1 mV
     - 67.1 mV
     - 61.2 mV
     - 59.0 mV
   * - slow
     - 87.2 mV
     - 76.8 mV
     - 73.6 mV
     - 64.4 mV
   * - fast
     - 59.7 mV
     - 57.7 mV
     - 51.5 mV
     - 58.7 mV

In the schematic the same cases read 38 to 70 mV; the drawn core adds the wiring on REFSS and
on the bias nodes.

**Rejection at 1 MHz.** At 1 MHz the loop gain is near one, so the loop no longer holds VOUT,
and the ripple at VOUT is the current that the pass device passes in answer to the ripple,
gm_p (v_in - v_g) + g_ds (v_in - v_out), into C_L and what is left of the loop, about
1 / (2 pi 1 MHz x 200 pF) = 800 Ohm. At 1 mA and typical, gm_p is 12.8 mS and g_ds 0.31 mS
(schematic operating point). Without the injector Cc holds the gate to VOUT, v_g is close to 0
and the whole ripple stands across the pass device's gate and source (3.7 dB at slow, 125 C).
With it the gate follows VIN by alpha = 8 C_k / (Cc + C_gd) / (1 + j f / f_s), where f_s, the
sensor's pole (gm of its two devices over C_k), is near 2 MHz by hand: at 1 MHz alpha is
about 0.83 / (1 + 0.5 j) and |1 - alpha| about 0.47, so the gate term falls by up to 6.6 dB.
The bench reads 1.9 to 6.5 dB more than before (table below).

Two terms then bound the rejection. The gate term asks |1 - alpha| near 1 % for 20 dB: the
sensor's pole above 10 MHz and its gain within a few percent of the gate's capacitance at every
corner. The pole moves with the sensor's standing current, and the outputs' standing current
is eight times that: five times today's 0.34 uA would put about 13 uA more through the gate
(the ground current is 66.7 uA at typical, against the specification's 80 uA), and the mismatch of the two standing
currents already moves VOUT with a sigma of 1.95 mV. The output-conductance term does not
depend on the gate at all: 0.31 mS x 800 Ohm is 0.25, about 12 dB, even with the gate following
VIN exactly. 20 dB at 1 MHz needs a pass device with at least 2.5 times the output resistance
at 1 mA as well, which means a longer channel and more gate capacitance for the loop to carry.
The injector adds no capacitance at the gate, so the phase margin does not bound this
rejection; the pass device's output resistance, the ground current and the static accuracy do.

``psrr`` (1 mA, VIN at the corner's vdd), rejection at 1 MHz, with the injector as ``psrr_1mhz``
in the sign-off run of 2026-12-26:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C
     - 125 C
     - before the injector, -40 and 125 C
   * - typical
     - 8.96 dB
     - 9.90 dB
     - 5.17 and 4.63 dB
   * - slow
     - 5.93 dB
     - 7.46 dB
     - 3.99 and 3.66 dB
   * - fast
     - 11.66 dB
     - 12.33 dB
     - 6.50 and 5.80 dB

A transient with 100 mV of VIN ripple (amplitude) at 1 MHz and 5 mA at typical, 27 C
(``benches/ripple.sp``: the fundamental of VOUT over ten periods after five) reads 10.07 dB,
and the AC analysis of the same deck at the same operating point 9.79 dB: 0.28 dB apart. The
sensor is class AB and its two halves share the ripple, so 100 mV does not yet drive it out of
its small-signal range.
