# OLERA

OLERA is a capless low-dropout regulator in the SKY130 5 V devices. It turns a 2.4 to 3.6 V
battery-side rail into 1.8 V for loads of 0.1 to 5 mA, with 200 pF of on-chip MIM capacitance
as its only output capacitor, from -40 to 125 C. A symmetric CMOS OTA with cascode mirrors
compares the divided output with a 1.2 V reference and drives a common-source PMOS pass
device. A Miller capacitor with a nulling resistor, from VOUT to the pass gate, compensates
the loop. A beta-multiplier biases the OTA, and its `ready` signal holds the pass gate off and
the soft-start capacitor empty until the bias runs and VIN is above the undervoltage threshold.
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

Every figure below is from one `signoff run signoff/olera.toml --release` on 2026-12-25
(18 min 27 s on 8 cores), with the core (bias, soft-start and OTA) drawn by `layout/core.py`
and extracted, and the pass device, Miller branch and divider from their schematics. `tail_headroom` is from the OTA's schematic
bench and `core_start` from `signoff run signoff/core.toml --release` on the extracted core.
A corner's figure is its worst case over the row's temperatures, loads and mismatch samples.
Typical is tt, 3.3 V, 27 C; slow is ss, 2.4 V, -40 C with high resistors and capacitors;
fast is ff, 3.6 V, 125 C with low ones; rows that depend on temperature also run at the other
end. Rows marked "project" are the project's own rows in `signoff/olera.toml`.
`doc/datasheet.rst` gives every row with its minimum, maximum and margin.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, VOUT at 1 mA | 1.764 to 1.836 V | 1.8002 V | | | met |
| function, VOUT at 1 mA | 1.764 to 1.836 V | 1.8002 V | 1.8000 V | 1.8004 V | met |
| vout_low, 30 samples, -40 and 125 C | at least 1.764 V | 1.7933 V | 1.7932 V | 1.7934 V | met |
| vout_high, 30 samples, -40 and 125 C | at most 1.836 V | 1.8114 V | 1.8115 V | 1.8112 V | met |
| phase_margin, 0.1 and 5 mA, -40, 27, 125 C | at least 45 deg | 55.3 deg | 59.9 deg | 50.8 deg | met |
| undershoot, 0.1 to 5 mA, 1 us edges | at most 150 mV | 94.7 mV | 103.0 mV | 87.1 mV | met |
| overshoot, 5 to 0.1 mA, 1 us edges | at most 150 mV | 97.8 mV | 113.5 mV | 86.0 mV | met |
| line_rejection, 2.4 to 3.6 V, 5 mA | at least 46 dB | 74.8 dB | 75.8 dB | 73.5 dB | met |
| dropout, VIN 2.1 V, 5 mA, -40 and 125 C | at least 1.76 V | | 1.7999 V | | met |
| startup_settle, 0 to 3.3 V in 10 us | at most 20 us | 9.36 us | 10.64 us | 8.63 us | met |
| startup_peak | at most 1.9 V | 1.8279 V | 1.8186 V | 1.8287 V | met |
| bias_start | at most 12 us | 4.67 us | 6.42 us | 4.19 us | met |
| core_start (core configuration) | at most 12 us | 7.37 us | 9.94 us | 6.57 us | met |
| ground_current, 0.1 mA | at most 80 uA | 50.4 uA | | | met |
| model_agreement | at most 1 | 2.0e-5 | 3.2e-6 | 6.1e-6 | met |
| noise (stretch), 10 Hz to 100 kHz | at most 60 uVrms | 29.6 uVrms | 26.5 uVrms | 33.7 uVrms | met |
| psrr_1mhz (stretch) | at least 20 dB | 5.1 dB | 4.1 dB | 5.9 dB | missed, printed only |
| gain_margin (project) | at least 10 dB | 13.2 dB | 13.8 dB | 13.3 dB | met |
| tail_headroom (project), OTA schematic | at least 0.05 V | 0.109 V | 0.103 V | 0.113 V | met |
| tracking_startup_settle (project), VREF rising with VIN | at most 20 us | 12.6 us | 14.1 us | 11.4 us | met |
| slow_ramp_peak (project), 30 us to 1 ms ramps | at most 1.9 V | 1.813 V | 1.805 V | 1.812 V | met |
| en_rise_settle (project), VIN at 2.4 V | at most 20 us | 4.2 us | 7.0 us | 3.1 us | met |
| en_rise_peak (project) | at most 1.9 V | 1.8001 V | 1.8000 V | 1.8002 V | met |
| disabled_off_vout (project), end of EN low | at most 50 mV | 0.005 mV | 0.002 mV | 0.014 mV | met |
| disabled_supply (project), end of EN low | at most 1 uA | 12.8 nA | 9.3 nA | 20.0 nA | met |
| disabled_vout (project), bench load | at least -0.3 V | 0 V | 0 V | 0 V | met |
| uvlo_rise (project), 30 samples, -40 and 125 C | at most 2.05 V | 1.992 V | 1.992 V | 1.991 V | met |
| uvlo_hysteresis (project), same samples | at least 20 mV | 33.4 mV | 34.0 mV | 32.9 mV | met |
| uvlo_park (project), VIN held 1.86 to 1.98 V | at most 1 change | 0 | 0 | 0 | met |
| vref_held (project), VREF pin while held | at most 10 nA | 0.013 nA | 0.010 nA | 0.054 nA | met |
| vref_settled (project), VREF pin in regulation | at most 10 nA | 0.003 nA | 0.001 nA | 0.57 nA | met |
| brownout_settle (project), 1.8 V dip and back | at most 20 us | 3.4 us | 5.0 us | 2.8 us | met |
| brownout_peak (project) | at most 1.9 V | 1.8002 V | 1.8001 V | 1.8004 V | met |

`signoff run signoff/core.toml --release` gives zero DRC errors in Magic and in the kit's
KLayout deck and an LVS match of 105 devices and 6 ports for the drawn core
(193.3 x 446.5 um), with 2364 fF of extracted wiring capacitance.

The planted faults are caught: `no_startup_leg` (the bias start-up leg on a mistyped net,
in the netlist and so in the drawn core) by `bias_start` (999 us), `divider_long_unit` (the
divider unit above VFB drawn 30 um long) by `function` (1.8697 to 1.8700 V) and
`mim_plates_swapped` (the layout script reading each MIM's plates in the wrong order) by LVS.

Both release runs end in SIGNOFF PASS: `signoff run signoff/olera.toml --release` and
`signoff run signoff/core.toml --release`, on 2026-12-25. The stretch row `psrr_1mhz` is
printed and missed (4.1 dB at slow against 20 dB) and gates nothing; it stands in
`signoff/pending` with its reason, which CI prints at the end of every run. `make model-records`,
`make modes` and `make crossings` keep their records in `doc/`.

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
| `bias` | `cells/bias.spice` | beta-multiplier of 1 uA with start-up leg, EN inverters, cascode gate voltages, an undervoltage comparator of divided VIN against VREF with hysteresis, and `ready` (with its inverse `hold`) once EN is high, the bias current is above half its value and VIN is above the threshold |
| `softstart` | `cells/softstart.spice` | a PMOS series switch, Rss of 25 kOhm and Css of 20 pF from VREF to the OTA's reference input; while `hold` is high the switch opens Rss from VREF and Css is held at zero |
| `ota` | `cells/ota.spice` | symmetric OTA, NMOS pair in weak inversion, mirrors of six fingers to two (B = 2.81 as built), wide-swing cascode outputs, 8 uA tail; its output is held at VIN until `ready` |
| `core` | `cells/core.spice`, `layout/core.py` | bias, soft-start and OTA; the drawn block, simulated extracted |
| `pass` | `cells/pass.spice` | pfet_g5v0d10v5, W = 1000 um, L = 0.5 um, 50 fingers |
| `comp` | `cells/comp.spice` | Rz = 4.42 kOhm of res_high_po in series with Cc = 12.9 pF of MIM |
| `divider` | `cells/divider.spice` | three 60 kOhm res_high_po units with dummies, VFB = VOUT x 2/3 |
| `olera` | `cells/olera.spice` | the whole regulator |

The ports follow the plan with three additions: `bias` also takes VREF for its supply
comparator, `softstart` is reset by `hold`, and `comp` has VSS for the body of its resistor.
Every res_high_po has one of the kit's widths, which `tests/test_cells.py` checks.

The core is drawn by `layout/core.py`, a gdstk script that reads the device list from the
cell netlists and places kit-legal unit devices in rows: the input pair as a common-centroid
array (ABBA ABBA, with dummies), the PMOS mirrors and the NMOS mirror interdigitated, the tail
and bias units in one row with dummies, each group in its own guard ring under thick oxide,
Css as MIM, and the resistor strings side by side. Wires are straight: one met2 track per net
above each row and met3 trunks between rows. `signoff/core.toml` judges its DRC, LVS and
`core_start` on the extracted netlist, and `signoff/olera.toml` simulates every row with that
netlist in place of the three blocks. The pass device, the Miller branch and the divider stay
schematic, with estimated wire loads of 10 fF on their inner nets and on GATE and VFB.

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
