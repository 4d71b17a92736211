# OLERA

OLERA is a capless low-dropout regulator in the SKY130 5 V devices. It turns a 2.4 to 3.6 V
battery-side rail into 1.8 V for loads of 0.1 to 5 mA, with 200 pF of on-chip MIM capacitance
as its only output capacitor, from -40 to 125 C. A symmetric CMOS OTA with cascode mirrors
compares the divided output with a 1.2 V reference and drives a common-source PMOS pass
device. A Miller capacitor with a nulling resistor, from VOUT to the pass gate, compensates
the loop. A beta-multiplier biases the OTA, and its `ready` signal holds the pass gate off,
the soft-start capacitor empty and VOUT discharged until the bias runs, VREF is present and VIN
is above the undervoltage threshold; a dip of VIN towards VOUT sets the same lockout at once.
An edge injector senses dVIN/dt on a capacitor and mirrors it into the pass gate, so that the
gate follows a fast VIN step without a capacitor from VIN to the gate inside the loop.
A current limit compares a hundredth of the pass current, sensed with its drain held near VOUT,
with VREF across 240 kOhm and pulls the gate back, so that a short carries 14 to 19 mA and its
release does not overshoot.
A select input, SEL, switches the output to 1.2 V: the divider's feedback factor goes from 2/3
to 1, half a Cc more is switched into the Miller branch, and an output pull-down brings VOUT
down on the change from 1.8 to 1.2 V. `doc/datasheet.rst` is the user guide.

```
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
                                           │ divider  │     0.1 to 5 mA
                                           └──────────┘     at the testbench
```

## Results

Every figure below is from one `signoff run signoff/olera.toml` on 2026-12-26, run by `.ci/run` on
a clean clone (SIGNOFF PASS on both configurations, 21 min 28 s on 8 cores for the whole of
`.ci/run`), with the core (bias, soft-start, OTA and edge injector) drawn by
`layout/core.py` and extracted, and the pass device, Miller branch, divider, output
discharge, select, Cc piece, pull-down and current limit from their schematics. `tail_headroom` is from the OTA's schematic bench and
`core_start` from `signoff run signoff/core.toml` on the extracted core in the same run.
A corner's figure is its worst case over the row's temperatures, loads, ramps and mismatch
samples. Typical is tt, 3.3 V, 27 C; slow is ss, 2.4 V, -40 C with high resistors and
capacitors; fast is ff, 3.6 V, 125 C with low ones; rows that depend on temperature also run at
the other end. Rows marked "project" are the project's own rows in `signoff/olera.toml`.
`doc/datasheet.rst` gives every row with its minimum, maximum and margin.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, VOUT at 1 mA | 1.764 to 1.836 V | 1.8000 V | | | met |
| function, VOUT at 1 mA | 1.764 to 1.836 V | 1.8000 V | 1.8002 V | 1.7998 V | met |
| vout_low, 30 samples, -40 and 125 C | at least 1.764 V | 1.7895 V | 1.7830 V | 1.7894 V | met |
| vout_high, 30 samples, -40 and 125 C | at most 1.836 V | 1.8171 V | 1.8152 V | 1.8209 V | met |
| phase_margin, 0.1 and 5 mA, -40, 27, 125 C | at least 45 deg | 55.0 deg | 59.7 deg | 50.4 deg | met |
| undershoot, 0.1 to 5 mA, 1 us edges | at most 150 mV | 94.7 mV | 103.5 mV | 86.9 mV | met |
| overshoot, 5 to 0.1 mA, 1 us edges | at most 150 mV | 97.4 mV | 113.6 mV | 85.2 mV | met |
| line_rejection, 2.4 to 3.6 V, 5 mA, from slow ramps | at least 46 dB | 69.0 dB | 69.7 dB | 70.1 dB | met |
| dropout, VIN 2.1 V, 5 mA, -40 and 125 C | at least 1.76 V | | 1.7994 V | | met |
| startup_settle, 0 to 3.3 V in 10 us | at most 20 us | 10.39 us | 11.95 us | 9.01 us | met |
| startup_peak | at most 1.9 V | 1.8075 V | 1.8070 V | 1.8095 V | met |
| bias_start | at most 12 us | 4.63 us | 6.35 us | 4.15 us | met |
| core_start (core configuration) | at most 12 us | 6.15 us | 8.45 us | 5.95 us | met |
| ground_current, 0.1 mA | at most 80 uA | 66.7 uA | | | met |
| model_agreement | at most 1 | 0.0018 | 0.0013 | 0.060 | met |
| noise (stretch), 10 Hz to 100 kHz, -40 and 125 C | at most 60 uVrms | 44.6 uVrms | 44.6 uVrms | 44.3 uVrms | met |
| psrr_1mhz (stretch), -40 and 125 C | at least 20 dB | 9.0 dB | 5.9 dB | 11.7 dB | missed, printed only |
| gain_margin (project) | at least 10 dB | 12.9 dB | 13.6 dB | 12.9 dB | met |
| tail_headroom (project), OTA schematic | at least 0.05 V | 0.109 V | 0.103 V | 0.113 V | met |
| tracking_startup_settle (project), VREF rising with VIN | at most 20 us | 13.9 us | 15.6 us | 14.1 us | met |
| slow_ramp_peak (project), 30 us to 1 ms ramps | at most 1.9 V | 1.806 V | 1.806 V | 1.806 V | met |
| en_rise_settle (project), VIN at 2.4 V | at most 20 us | 4.7 us | 7.2 us | 3.1 us | met |
| en_rise_peak (project) | at most 1.9 V | 1.8085 V | 1.8078 V | 1.8090 V | met |
| disabled_off_vout (project), end of EN low | at most 50 mV | 0.0003 mV | 0.0001 mV | 0.0006 mV | met |
| disabled_supply (project), end of EN low | at most 1 uA | 20.1 nA | 14.5 nA | 30.9 nA | met |
| disabled_vout (project), bench load | at least -0.3 V | 0 V | 0 V | 0 V | met |
| uvlo_rise (project), 30 samples, -40 and 125 C | at most 2.05 V | 1.985 V | 1.986 V | 1.985 V | met |
| uvlo_hysteresis (project), same samples | at least 20 mV | 34.4 mV | 35.0 mV | 33.6 mV | met |
| uvlo_park (project), VIN stepped 1.98 to 1.86 V, 10 samples, counting soft-start resets | at most 1 change | 1 | 1 | 1 | met |
| vref_held (project), VREF pin while held | at most 10 nA | 0.004 nA | 0.001 nA | 0.017 nA | met |
| vref_settled (project), VREF pin in regulation | at most 10 nA | 0.047 nA | 0.022 nA | 0.43 nA | met |
| brownout_settle (project), 1.8 V dip and back | at most 20 us | 3.3 us | 5.2 us | 2.3 us | met |
| brownout_peak (project) | at most 1.9 V | 1.8000 V | 1.8002 V | 1.8054 V | met |
| vin_dip_peak (project), dips to 1.7 V, 0 to 1 us, both loads | at most 1.9 V | 1.8001 V | 1.8002 V | 1.7998 V | met |
| vref_late_off (project), VREF absent on a 10 us VIN ramp | at most 50 mV | 32.5 mV | 23.6 mV | 39.1 mV | met |
| vref_late_peak (project), VREF arriving at 40 us | at most 1.9 V | 1.8000 V | 1.8001 V | 1.7998 V | met |
| vref_late_settle (project) | at most 20 us | 5.0 us | 7.4 us | 3.4 us | met |
| vref_ramp_ready (project), VREF ramped in 100 us and 1 ms | at most 1 change | 1 | 1 | 1 | met |
| vref_startup_excursion (project), VREF pin during start-up | at most 100 mV | 12.8 mV | 5.6 mV | 23.4 mV | met |
| vin_step_excursion (project), VIN 2.4 to 3.6 V and back in 1 us edges, both loads | at most 150 mV | 72.1 mV | 87.2 mV | 59.7 mV | met |
| short_current (project), VOUT shorted through 1 Ohm at 1 mA, 10 samples, -40 and 125 C | at most 30 mA | 16.6 mA | 16.1 mA | 18.9 mA | met |
| short_release_peak (project), same samples | at most 1.9 V | 1.8089 V | 1.8085 V | 1.8090 V | met |
| short_release_settle (project), same samples | at most 20 us | 1.49 us | 1.91 us | 1.12 us | met |
| limit_headroom (project), VOUT at 7.5 mA, 10 samples | 1.764 to 1.836 V | | 1.7932 to 1.8074 V | | met |
| limit_phase_margin (project), VOUT held near 1.0 and 1.7 V, -40 and 125 C | at least 45 deg | 50.3 deg | 53.7 deg | 53.7 deg | met |
| limit_ringing (project), same runs | at most 1 | 1 | 1 | 1 | met |

The 1.2 V range (SEL high) keeps the specification's limits for the excursions, margins,
start-up time, line rejection, ground current and model agreement and scales the band to
1.2 V +- 2 % and the start-up peak to 1.267 V, and `doc/datasheet.rst` says which rows are run
only in the 1.8 V range.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| function12 (project), VOUT at 1 mA | 1.176 to 1.224 V | 1.2002 V | 1.2003 V | 1.2001 V | met |
| vout12_low (project), 30 samples, -40 and 125 C | at least 1.176 V | 1.1924 V | 1.1890 V | 1.1922 V | met |
| vout12_high (project), 30 samples, -40 and 125 C | at most 1.224 V | 1.2137 V | 1.2094 V | 1.2138 V | met |
| pulldown_idle (project), pull-down gate in regulation, same samples | at most 0.3 V | 10.9 uV | 10.1 uV | 2.71 uV | met |
| phase_margin12 (project), 0.1 and 5 mA, -40, 27, 125 C | at least 45 deg | 57.0 deg | 61.6 deg | 52.2 deg | met |
| gain_margin12 (project) | at least 10 dB | 12.9 dB | 12.8 dB | 13.1 dB | met |
| undershoot12 (project), 0.1 to 5 mA, 1 us edges | at most 150 mV | 87.7 mV | 95.7 mV | 80.6 mV | met |
| overshoot12 (project), 5 to 0.1 mA, 1 us edges | at most 150 mV | 95.9 mV | 110.8 mV | 84.0 mV | met |
| undershoot12_scaled (project, stretch), the same steps | at most 100 mV | 87.7 mV | 95.7 mV | 80.6 mV | met |
| overshoot12_scaled (project, stretch), the same steps | at most 100 mV | 95.9 mV | 110.8 mV | 84.0 mV | missed, printed only |
| startup12_settle (project), 0 to 3.3 V in 10 us | at most 20 us | 10.50 us | 12.21 us | 9.09 us | met |
| startup12_peak (project) | at most 1.267 V | 1.2116 V | 1.2136 V | 1.2149 V | met |
| line_rejection12 (project), 2.4 to 3.6 V, 5 mA, from slow ramps | at least 46 dB | 74.4 dB | 74.5 dB | 73.1 dB | met |
| ground_current12 (project), 0.1 mA | at most 80 uA | 56.1 uA | | | met |
| noise12 (project, stretch), 10 Hz to 100 kHz, -40 and 125 C | at most 40 uVrms | 28.2 uVrms | 28.0 uVrms | 28.2 uVrms | met |
| model_agreement12 (project) | at most 1 | 0.0016 | 0.00045 | 0.043 | met |
| mode_change_low (project), SEL changed each way, 100 ns edges through 10 kOhm, both loads | at least 1.05 V | 1.1873 V | 1.1962 V | 1.1781 V | met |
| mode_change_peak (project) | at most 1.9 V | 1.8031 V | 1.8007 V | 1.8097 V | met |
| mode_change_settle (project), the longer of the two changes | at most 20 us | 0.88 us | 1.29 us | 0.62 us | met |
| sel_start_settle (project), SEL toggled twice during a 10 us VIN ramp | at most 20 us | 0.54 us | 2.09 us | 0.61 us | met |
| sel_disabled_supply (project), EN low while SEL toggles, -40 and 125 C | at most 1 uA | 31.5 nA | 23.0 nA | 45.6 nA | met |
| sel_disabled_settle (project), EN rising after SEL toggled with EN low | at most 20 us | 4.97 us | 7.24 us | 3.72 us | met |
| short_current12 (project), VOUT shorted through 1 Ohm at 1 mA, -40 and 125 C | at most 30 mA | 15.9 mA | 15.5 mA | 18.2 mA | met |
| short_release_peak12 (project) | at most 1.267 V | 1.2011 V | 1.2009 V | 1.2013 V | met |
| short_release_settle12 (project) | at most 20 us | 1.13 us | 1.47 us | 0.79 us | met |
| limit_headroom12 (project), VOUT at 7.5 mA, 10 samples | 1.176 to 1.224 V | | 1.1956 to 1.2051 V | | met |
| limit_phase_margin12 (project), VOUT held near 0.6 and 1.1 V, -40 and 125 C | at least 45 deg | 61.3 deg | 65.4 deg | 65.4 deg | met |
| limit_ringing12 (project), same runs | at most 1 | 1 | 1 | 1 | met |

`signoff run signoff/core.toml` gives zero DRC errors in Magic and in the kit's KLayout deck
and an LVS match of the 157 devices that `layout/core.py` draws and 7 ports for the drawn core
(201.5 x 587.0 um), with 4121 fF of extracted wiring capacitance.

Load-step figure of merit at typical, 27 C: C_L dV I_Q / dI^2 = 200 pF x 80.2 mV x 66.7 uA /
(4.9 mA)^2 = 44.6 ps, with dV the larger of the undershoot and overshoot of `load_step` at
typical, 27 C (74.7 and 80.2 mV, from `make plots` on 2026-12-26 with the core extracted), I_Q
the ground current at 0.1 mA of `ground_current` in the sign-off run (66.7 uA), and
dI = 5 - 0.1 mA. On the design before the edge injector the same figures were 79.7 mV and
55.4 uA, 36.8 ps: the injector's standing current costs 2.8 uA.

VIN steps from 2.4 to 3.6 V and back with 1 us edges move VOUT by at most 87.2 mV
(`vin_step_excursion`, slow, 0.1 mA, -40 C); before the edge injector they moved it by 888 mV
(typical, 5 mA, -40 C). The datasheet says which steps the regulator holds through.

The planted faults are caught: `no_startup_leg` (the bias start-up leg on a mistyped net,
in the netlist and so in the drawn core) by `bias_start`, `divider_long_unit` (the divider unit
above VFB drawn 30 um long) by `function`, `divider_switch_inverted` (the divider's bottom switch
driven by `range12`, so it closes in the 1.2 V range) by `function12` at slow (1.2849 V), and
`mim_plates_swapped` (the layout script reading each MIM's plates in the wrong order) by LVS,
and `sense_decade_narrow` (the limit's sense device 1 um wide in place of 10 um) by
`short_current12` at every corner (157.6 mA at fast, -40 C).

The stretch row `psrr_1mhz` is printed and missed (5.9 dB at slow, -40 C, against 20 dB; 3.7 dB
before the edge injector) and gates nothing; it stands in `signoff/pending` with its reason,
which CI prints at the end of every run. The 1.2 V range's stretch row `overshoot12_scaled`
stands there as well, since its 110.8 mV at slow, 125 C misses the 100 mV that a limit scaled
with the output would give. The row that gates, `overshoot12`, keeps the specification's 150 mV.
`signoff/pending` also lists the whole regulator drawn as one macro and the row
`regulator_function` of `signoff/regulator.limits.toml` that judges it, which are not built
yet. `regulation` and `line` take VOUT from slow VIN ramps after one operating point,
since signoff's simulator mode solves every point of a DC sweep from scratch
(`doc/failures.rst`). `make model-records`, `make modes` and `make crossings` keep their
records in `doc/`; `make modes` was rerun on this design, and the other two were not.

## Running it

On a fresh machine, from the repository's root:

```
make sim      # the regulator's main bench, function, at the typical corner
make check    # sets up the Python environment, runs the tests, draws the core, then signoff run on each configuration
```

The project needs `signoff`, the sign-off command installed on this machine, and ngspice,
Magic, netgen and KLayout with the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF
PASS from `signoff run` is signed off. `.ci/run` installs the system packages it needs and runs
`make check`, then prints `signoff/pending`.

| target | what it does |
|---|---|
| `make layout` | draws the core with `layout/core.py` into `build/layout/core.gds` and `doc/plots/core_layout.png` |
| `make test` | the tests of the project's own scripts (sizing, layout script, netlist rules, model) |
| `make plots` | the datasheet plots in `doc/plots/`, from typical-corner runs with the core extracted |
| `make modes` | the mode-change runs and VIN's dips, steps and sags with edges faster than the rows', recorded in `doc/mode_runs.txt` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, recorded in `doc/crossings.txt` |
| `make model-records` | the model's yield and noise records, in `doc/model_runs.txt` |
| `make tables` | the gm/ID and mismatch tables in `sizing/tables/` from kit sweeps |

## Design

| block | file | what it does |
|---|---|---|
| `bias` | `cells/bias.spice` | beta-multiplier of 1 uA with start-up leg, EN inverters, cascode gate voltages, an undervoltage comparator of divided VIN against VREF with hysteresis, a dip detector of a VIN tap against REFSS and a reference check of VREF against a device's gate-source voltage (both hold the comparator's output low), and `ready` (with its inverse `hold`) once EN is high, the bias current is above half its value, VREF is present and VIN is above the threshold; capacitors keep `ready` low and `hold` high while VIN is below the PMOS threshold |
| `softstart` | `cells/softstart.spice` | Rss of 186 kOhm from VREF, a series switch at its Css end and Css of 20 pF as the OTA's reference REFSS; a driver of 24 to one charges Css from VIN until a comparator of REFSS against VREF tapers it off, so the pin gives only the last tens of millivolts; while `hold` is high the switch opens and Css is held at zero |
| `ota` | `cells/ota.spice` | symmetric OTA, NMOS pair in weak inversion, mirrors of six fingers to two (B = 2.81 as built), wide-swing cascode outputs, 8 uA tail; its output is held at VIN until `ready` |
| `core` | `cells/core.spice`, `layout/core.py` | bias, soft-start and OTA; the drawn block, simulated extracted; `HOLD` is its port for the output discharge |
| `pass` | `cells/pass.spice` | pfet_g5v0d10v5, W = 1000 um, L = 0.5 um, 50 fingers |
| `comp` | `cells/comp.spice` | Rz = 4.42 kOhm of res_high_po in series with Cc = 12.9 pF of MIM |
| `divider` | `cells/divider.spice` | three 60 kOhm res_high_po units with dummies, VFB = VOUT x 2/3; in the 1.2 V range its bottom switch (40 um NMOS) opens and a transmission gate shorts the upper unit, so VFB = VOUT |
| `select` | `cells/select.spice` | the SEL input's weak pull-down (two W = 0.5, L = 20 um NMOS in series) and two inverters to `range18` and `range12` |
| `piece` | `cells/piece.spice` | 0.5 Cc (6.4 pF of MIM) in series with 2 Rz, switched beside the Miller branch in the 1.2 V range by a transmission gate whose PMOS well follows the plate; while out, its plate is held one VSG below VIN by a PMOS diode of 0.12 to 0.25 uA |
| `pulldown` | `cells/pulldown.spice` | in the 1.2 V range, once the lockout releases, a comparator of VOUT against VREF (a one-to-four mirror, tripping an estimated 36 to 60 mV above VREF) turns on an NMOS with 2.4 kOhm from VOUT |
| `limit` | `cells/limit.spice` | current limit: a 10 um sense PMOS on the pass device's gate and source, its drain held near VOUT by a common-gate PMOS; a quarter of the sensed current against six times VREF / 240 kOhm (res_high_po, set by an amplifier whose inputs are gates on VREF); the excess, sixteen times, pulls the pass gate toward VIN; off while the lockout holds |
| `discharge` | `cells/discharge.spice` | a 50 um NMOS from VOUT to VSS on `HOLD`, which holds VOUT low while the lockout holds |
| `olera` | `cells/olera.spice` | the whole regulator, ports VIN VSS EN VREF VOUT SEL |

The ports follow the plan with these additions: `bias` also takes VREF for its supply
comparator and reference check and REFSS for its dip detector, `softstart` takes VIN, `nbias`
and `ready` for its driver and is reset by `hold`, `core` exports `HOLD` to `discharge`, and
`comp` has VSS for the body of its resistor. For the 1.2 V range `olera` takes SEL as its last
port, `select` drives `range12` and `range18` into `divider`, `piece` and `pulldown`, and
`piece` and `pulldown` also take `HOLD` and VREF, which reaches only their gates.
Every res_high_po has one of the kit's widths, which `tests/test_cells.py` checks.

The core is drawn by `layout/core.py`, a gdstk script that reads the device list from the
cell netlists and places kit-legal unit devices in rows: the input pair as a common-centroid
array (ABBA ABBA, with dummies), the PMOS mirrors and the NMOS mirror interdigitated, the tail
and bias units in one row with dummies, each group in its own guard ring under thick oxide,
Css as MIM, and the resistor strings side by side. Wires are straight: one met2 track per net
above each row and met3 trunks between rows. `signoff/core.toml` judges its DRC, LVS and
`core_start` on the extracted netlist, and `signoff/olera.toml` simulates every row with that
netlist in place of the three blocks. The pass device, the Miller branch, the divider, the
discharge, the current limit and the blocks of the 1.2 V range stay schematic, with estimated wire loads of 5 to
20 fF on their inner nets and 10 fF on GATE and VFB.

| document | contents |
|---|---|
| `doc/datasheet.rst` | the user guide: operation, modes, every figure with its source, and the port of the textbook OTA |
| `doc/loop_analysis.rst` | poles, zero and slew limits of the loop, against the `ota` and `loop` benches |
| `doc/design_review.rst` | the review tables: each fault found, its fix and what covers it |
| `doc/failures.rst` | design failures met on the way, with cause and fix |
| `doc/crossings.txt`, `doc/mode_runs.txt`, `doc/model_runs.txt` | generated records of `make crossings`, `make modes` and `make model-records` |

The error amplifier is the symmetric OTA of "CMOS transconductance amplifier, OTA", chapter 4,
section 4.1.3, of a Turkish text on analog CMOS integrated circuit design.

![Core layout](doc/plots/core_layout.png)
![Start-up](doc/plots/startup.png)
![Load step](doc/plots/load_step.png)
![Loop gain](doc/plots/loop.png)
