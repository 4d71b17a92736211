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

Every figure below is from one `signoff run signoff/olera.toml` on 2026-12-25, run by `.ci/run` on
a clean clone (12 min 33 s on 8 cores for the whole of `.ci/run`, SIGNOFF PASS on both
configurations), with the core (bias, soft-start, OTA and edge injector) drawn by
`layout/core.py` and extracted, and the pass device, Miller branch, divider and output
discharge from their schematics. `tail_headroom` is from the OTA's schematic bench and
`core_start` from `signoff run signoff/core.toml` on the extracted core in the same run.
A corner's figure is its worst case over the row's temperatures, loads, ramps and mismatch
samples. Typical is tt, 3.3 V, 27 C; slow is ss, 2.4 V, -40 C with high resistors and
capacitors; fast is ff, 3.6 V, 125 C with low ones; rows that depend on temperature also run at
the other end. Rows marked "project" are the project's own rows in `signoff/olera.toml`.
`doc/datasheet.rst` gives every row with its minimum, maximum and margin.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, VOUT at 1 mA | 1.764 to 1.836 V | 1.8003 V | | | met |
| function, VOUT at 1 mA | 1.764 to 1.836 V | 1.8003 V | 1.8004 V | 1.8001 V | met |
| vout_low, 30 samples, -40 and 125 C | at least 1.764 V | 1.7891 V | 1.7835 V | 1.7897 V | met |
| vout_high, 30 samples, -40 and 125 C | at most 1.836 V | 1.8190 V | 1.8135 V | 1.8169 V | met |
| phase_margin, 0.1 and 5 mA, -40, 27, 125 C | at least 45 deg | 54.9 deg | 59.6 deg | 50.3 deg | met |
| undershoot, 0.1 to 5 mA, 1 us edges | at most 150 mV | 94.6 mV | 103.3 mV | 86.8 mV | met |
| overshoot, 5 to 0.1 mA, 1 us edges | at most 150 mV | 97.3 mV | 113.5 mV | 85.2 mV | met |
| line_rejection, 2.4 to 3.6 V, 5 mA, from slow ramps | at least 46 dB | 74.0 dB | 72.7 dB | 73.5 dB | met |
| dropout, VIN 2.1 V, 5 mA, -40 and 125 C | at least 1.76 V | | 1.7998 V | | met |
| startup_settle, 0 to 3.3 V in 10 us | at most 20 us | 10.39 us | 11.95 us | 9.01 us | met |
| startup_peak | at most 1.9 V | 1.8077 V | 1.8072 V | 1.8096 V | met |
| bias_start | at most 12 us | 4.63 us | 6.35 us | 4.15 us | met |
| core_start (core configuration) | at most 12 us | 6.15 us | 8.45 us | 5.63 us | met |
| ground_current, 0.1 mA | at most 80 uA | 58.2 uA | | | met |
| model_agreement | at most 1 | 0.0021 | 0.0012 | 0.028 | met |
| noise (stretch), 10 Hz to 100 kHz, -40 and 125 C | at most 60 uVrms | 44.6 uVrms | 44.6 uVrms | 44.3 uVrms | met |
| psrr_1mhz (stretch), -40 and 125 C | at least 20 dB | 9.0 dB | 5.9 dB | 11.7 dB | missed, printed only |
| gain_margin (project) | at least 10 dB | 12.9 dB | 13.5 dB | 12.8 dB | met |
| tail_headroom (project), OTA schematic | at least 0.05 V | 0.109 V | 0.103 V | 0.113 V | met |
| tracking_startup_settle (project), VREF rising with VIN | at most 20 us | 13.8 us | 15.6 us | 14.0 us | met |
| slow_ramp_peak (project), 30 us to 1 ms ramps | at most 1.9 V | 1.806 V | 1.806 V | 1.807 V | met |
| en_rise_settle (project), VIN at 2.4 V | at most 20 us | 4.6 us | 7.2 us | 2.9 us | met |
| en_rise_peak (project) | at most 1.9 V | 1.8093 V | 1.8080 V | 1.8104 V | met |
| disabled_off_vout (project), end of EN low | at most 50 mV | 0.0001 mV | 0.0001 mV | 0.0004 mV | met |
| disabled_supply (project), end of EN low | at most 1 uA | 16.5 nA | 12.7 nA | 24.5 nA | met |
| disabled_vout (project), bench load | at least -0.3 V | 0 V | 0 V | 0 V | met |
| uvlo_rise (project), 30 samples, -40 and 125 C | at most 2.05 V | 1.985 V | 1.986 V | 1.985 V | met |
| uvlo_hysteresis (project), same samples | at least 20 mV | 34.4 mV | 35.0 mV | 33.6 mV | met |
| uvlo_park (project), VIN stepped 1.98 to 1.86 V, 10 samples, counting soft-start resets | at most 1 change | 1 | 1 | 1 | met |
| vref_held (project), VREF pin while held | at most 10 nA | 0.003 nA | 0.001 nA | 0.004 nA | met |
| vref_settled (project), VREF pin in regulation | at most 10 nA | 0.047 nA | 0.022 nA | 0.44 nA | met |
| brownout_settle (project), 1.8 V dip and back | at most 20 us | 3.3 us | 5.2 us | 2.3 us | met |
| brownout_peak (project) | at most 1.9 V | 1.8003 V | 1.8004 V | 1.8059 V | met |
| vin_dip_peak (project), dips to 1.7 V, 0 to 1 us, both loads | at most 1.9 V | 1.8003 V | 1.8004 V | 1.8002 V | met |
| vref_late_off (project), VREF absent on a 10 us VIN ramp | at most 50 mV | 33.0 mV | 24.1 mV | 39.5 mV | met |
| vref_late_peak (project), VREF arriving at 40 us | at most 1.9 V | 1.8003 V | 1.8004 V | 1.8002 V | met |
| vref_late_settle (project) | at most 20 us | 4.9 us | 7.4 us | 3.3 us | met |
| vref_ramp_ready (project), VREF ramped in 100 us and 1 ms | at most 1 change | 1 | 1 | 1 | met |
| vref_startup_excursion (project), VREF pin during start-up | at most 100 mV | 12.8 mV | 5.6 mV | 23.4 mV | met |
| vin_step_excursion (project), VIN 2.4 to 3.6 V and back in 1 us edges, both loads | at most 150 mV | 72.0 mV | 87.0 mV | 59.6 mV | met |

`signoff run signoff/core.toml` gives zero DRC errors in Magic and in the kit's KLayout deck
and an LVS match of the 157 devices that `layout/core.py` draws and 7 ports for the drawn core
(201.5 x 587.0 um), with 4121 fF of extracted wiring capacitance.

Load-step figure of merit at typical, 27 C: C_L dV I_Q / dI^2 = 200 pF x 80.2 mV x 58.2 uA /
(4.9 mA)^2 = 38.9 ps, with dV the larger of the undershoot and overshoot of `load_step` (74.6 and
80.2 mV) and I_Q the ground current at 0.1 mA of `quiescent` (58.2 uA), both from `signoff sim
signoff/olera.toml BENCH --corner typical` (`--at temp=27` for `load_step`) on 2026-12-25 with
the core extracted, and dI = 5 - 0.1 mA. The same runs on the design before the edge injector
gave 79.7 mV and 55.4 uA, 36.8 ps: the injector's standing current costs 2.8 uA.

VIN steps from 2.4 to 3.6 V and back with 1 us edges move VOUT by at most 87.0 mV
(`vin_step_excursion`, slow, 0.1 mA, -40 C); before the edge injector they moved it by 888 mV
(typical, 5 mA, -40 C). The datasheet says which steps the regulator holds through.

The planted faults are caught: `no_startup_leg` (the bias start-up leg on a mistyped net,
in the netlist and so in the drawn core) by `bias_start`, `divider_long_unit` (the divider unit
above VFB drawn 30 um long) by `function` and `mim_plates_swapped` (the layout script reading
each MIM's plates in the wrong order) by LVS.

The stretch row `psrr_1mhz` is printed and missed (5.9 dB at slow, -40 C, against 20 dB; 3.7 dB
before the edge injector) and gates nothing; it stands in `signoff/pending` with its reason, which CI prints at the end of
every run. `signoff/pending` also lists the whole regulator drawn as one macro and the row
`regulator_function` of `signoff/regulator.limits.toml` that judges it, which are not built
yet. `regulation` and `line` take VOUT from slow VIN ramps after one operating point,
since signoff's simulator mode solves every point of a DC sweep from scratch
(`doc/failures.rst`). `make model-records`, `make modes` and `make crossings` keep their
records in `doc/`; they were not rerun on this design.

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
| `make modes` | the mode-change runs, recorded in `doc/mode_runs.txt` |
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
| `pulldown` | `cells/pulldown.spice` | in the 1.2 V range, once the lockout releases, a comparator of VOUT against VREF (a one-to-four mirror, tripping 36 to 60 mV above VREF) turns on an NMOS with 2.4 kOhm from VOUT |
| `discharge` | `cells/discharge.spice` | a 50 um NMOS from VOUT to VSS on `HOLD`, which holds VOUT low while the lockout holds |
| `olera` | `cells/olera.spice` | the whole regulator, ports VIN VSS EN VREF VOUT SEL |

The ports follow the plan with these additions: `bias` also takes VREF for its supply
comparator and reference check and REFSS for its dip detector, `softstart` takes VIN, `nbias`
and `ready` for its driver and is reset by `hold`, `core` exports `HOLD` to `discharge`, and
`comp` has VSS for the body of its resistor.
Every res_high_po has one of the kit's widths, which `tests/test_cells.py` checks.

The core is drawn by `layout/core.py`, a gdstk script that reads the device list from the
cell netlists and places kit-legal unit devices in rows: the input pair as a common-centroid
array (ABBA ABBA, with dummies), the PMOS mirrors and the NMOS mirror interdigitated, the tail
and bias units in one row with dummies, each group in its own guard ring under thick oxide,
Css as MIM, and the resistor strings side by side. Wires are straight: one met2 track per net
above each row and met3 trunks between rows. `signoff/core.toml` judges its DRC, LVS and
`core_start` on the extracted netlist, and `signoff/olera.toml` simulates every row with that
netlist in place of the three blocks. The pass device, the Miller branch, the divider, the
discharge and the blocks of the 1.2 V range stay schematic, with estimated wire loads of 5 to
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
