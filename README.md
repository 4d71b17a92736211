# OLERA

OLERA is a capless low-dropout regulator in the SKY130 5 V devices. It turns a 2.4 to 3.6 V
battery-side rail into 1.8 V for loads of 0.1 to 5 mA, with 200 pF of on-chip MIM capacitance
as its only output capacitor, from -40 to 125 C. A symmetric CMOS OTA with cascode mirrors
compares the divided output with a 1.2 V reference and drives a common-source PMOS pass
device. A Miller capacitor with a nulling resistor, from VOUT to the pass gate, compensates
the loop. A beta-multiplier biases the OTA, and its `ready` signal holds the pass gate off,
the soft-start capacitor empty and VOUT discharged until the bias runs, VREF is present and VIN
is above the undervoltage threshold; a dip of VIN towards VOUT sets the same lockout at once.
`doc/datasheet.rst` is the user guide.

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

Every figure below is from one `signoff run signoff/olera.toml` on 2026-12-25 (13 min 36 s on
8 cores, SIGNOFF PASS), with the core (bias, soft-start and OTA) drawn by `layout/core.py` and
extracted, and the pass device, Miller branch, divider and output discharge from their
schematics. `tail_headroom` is from the OTA's schematic bench and `core_start` from
`signoff run signoff/core.toml` on the extracted core (SIGNOFF PASS, same day).
A corner's figure is its worst case over the row's temperatures, loads, ramps and mismatch
samples. Typical is tt, 3.3 V, 27 C; slow is ss, 2.4 V, -40 C with high resistors and
capacitors; fast is ff, 3.6 V, 125 C with low ones; rows that depend on temperature also run at
the other end. Rows marked "project" are the project's own rows in `signoff/olera.toml`.
`doc/datasheet.rst` gives every row with its minimum, maximum and margin.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, VOUT at 1 mA | 1.764 to 1.836 V | 1.8002 V | | | met |
| function, VOUT at 1 mA | 1.764 to 1.836 V | 1.8002 V | 1.8000 V | 1.8003 V | met |
| vout_low, 30 samples, -40 and 125 C | at least 1.764 V | 1.7908 V | 1.7922 V | 1.7909 V | met |
| vout_high, 30 samples, -40 and 125 C | at most 1.836 V | 1.8071 V | 1.8106 V | 1.8070 V | met |
| phase_margin, 0.1 and 5 mA, -40, 27, 125 C | at least 45 deg | 54.6 deg | 59.2 deg | 50.0 deg | met |
| undershoot, 0.1 to 5 mA, 1 us edges | at most 150 mV | 96.4 mV | 104.7 mV | 88.7 mV | met |
| overshoot, 5 to 0.1 mA, 1 us edges | at most 150 mV | 98.8 mV | 114.5 mV | 86.9 mV | met |
| line_rejection, 2.4 to 3.6 V, 5 mA, from slow ramps | at least 46 dB | 69.6 dB | 68.9 dB | 69.7 dB | met |
| dropout, VIN 2.1 V, 5 mA, -40 and 125 C | at least 1.76 V | | 1.7999 V | | met |
| startup_settle, 0 to 3.3 V in 10 us | at most 20 us | 10.04 us | 10.10 us | 8.38 us | met |
| startup_peak | at most 1.9 V | 1.8382 V | 1.8453 V | 1.8364 V | met |
| bias_start | at most 12 us | 4.70 us | 6.46 us | 4.22 us | met |
| core_start (core configuration) | at most 12 us | 6.15 us | 8.45 us | 5.63 us | met |
| ground_current, 0.1 mA | at most 80 uA | 55.4 uA | | | met |
| model_agreement | at most 1 | 2.1e-5 | 0.11 | 2.5e-5 | met |
| noise (stretch), 10 Hz to 100 kHz, -40 and 125 C | at most 60 uVrms | 39.1 uVrms | 39.6 uVrms | 38.3 uVrms | met |
| psrr_1mhz (stretch), -40 and 125 C | at least 20 dB | 4.6 dB | 3.7 dB | 5.8 dB | missed, printed only |
| gain_margin (project) | at least 10 dB | 13.3 dB | 13.9 dB | 13.3 dB | met |
| tail_headroom (project), OTA schematic | at least 0.05 V | 0.109 V | 0.103 V | 0.113 V | met |
| tracking_startup_settle (project), VREF rising with VIN | at most 20 us | 14.9 us | 15.6 us | 14.2 us | met |
| slow_ramp_peak (project), 30 us to 1 ms ramps | at most 1.9 V | 1.817 V | 1.812 V | 1.817 V | met |
| en_rise_settle (project), VIN at 2.4 V | at most 20 us | 3.7 us | 5.9 us | 2.3 us | met |
| en_rise_peak (project) | at most 1.9 V | 1.8016 V | 1.8004 V | 1.8092 V | met |
| disabled_off_vout (project), end of EN low | at most 50 mV | 0.0001 mV | 0.0001 mV | 0.0004 mV | met |
| disabled_supply (project), end of EN low | at most 1 uA | 15.1 nA | 11.3 nA | 23.1 nA | met |
| disabled_vout (project), bench load | at least -0.3 V | 0 V | 0 V | 0 V | met |
| uvlo_rise (project), 30 samples, -40 and 125 C | at most 2.05 V | 1.994 V | 1.994 V | 1.994 V | met |
| uvlo_hysteresis (project), same samples | at least 20 mV | 35.0 mV | 35.8 mV | 34.2 mV | met |
| uvlo_park (project), VIN stepped 1.98 to 1.86 V, 10 samples, counting soft-start resets | at most 1 change | 1 | 1 | 1 | met |
| vref_held (project), VREF pin while held | at most 10 nA | 0.003 nA | 0.002 nA | 0.003 nA | met |
| vref_settled (project), VREF pin in regulation | at most 10 nA | 0.047 nA | 0.027 nA | 0.44 nA | met |
| brownout_settle (project), 1.8 V dip and back | at most 20 us | 2.1 us | 3.3 us | 2.1 us | met |
| brownout_peak (project) | at most 1.9 V | 1.8340 V | 1.8001 V | 1.8660 V | met |
| vin_dip_peak (project), dips to 1.7 V, 0 to 1 us, both loads | at most 1.9 V | 1.8024 V | 1.8004 V | 1.8088 V | met |
| vref_late_off (project), VREF absent on a 10 us VIN ramp | at most 50 mV | 28.5 mV | 19.2 mV | 37.2 mV | met |
| vref_late_peak (project), VREF arriving at 40 us | at most 1.9 V | 1.8022 V | 1.8001 V | 1.8097 V | met |
| vref_late_settle (project) | at most 20 us | 4.9 us | 7.2 us | 3.3 us | met |
| vref_ramp_ready (project), VREF ramped in 100 us and 1 ms | at most 1 change | 1 | 1 | 1 | met |
| vref_startup_excursion (project), VREF pin during start-up | at most 100 mV | 12.7 mV | 5.6 mV | 23.5 mV | met |

`signoff run signoff/core.toml` gives zero DRC errors in Magic and in the kit's KLayout deck
and an LVS match of 141 devices and 7 ports for the drawn core (281.6 x 469.1 um), with
4131 fF of extracted wiring capacitance.

The planted faults are caught: `no_startup_leg` (the bias start-up leg on a mistyped net,
in the netlist and so in the drawn core) by `bias_start`, `divider_long_unit` (the divider unit
above VFB drawn 30 um long) by `function` and `mim_plates_swapped` (the layout script reading
each MIM's plates in the wrong order) by LVS.

The stretch row `psrr_1mhz` is printed and missed (3.7 dB at slow, 125 C, against 20 dB) and
gates nothing; it stands in `signoff/pending` with its reason, which CI prints at the end of
every run. `regulation` and `line` take VOUT from slow VIN ramps after one operating point,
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
| `divider` | `cells/divider.spice` | three 60 kOhm res_high_po units with dummies, VFB = VOUT x 2/3 |
| `discharge` | `cells/discharge.spice` | a 50 um NMOS from VOUT to VSS on `HOLD`, which holds VOUT low while the lockout holds |
| `olera` | `cells/olera.spice` | the whole regulator |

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
netlist in place of the three blocks. The pass device, the Miller branch, the divider and the
discharge stay schematic, with estimated wire loads of 10 fF on their inner nets and on GATE and
VFB.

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
