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
