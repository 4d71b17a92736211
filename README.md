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

RESULTS_TEXT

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
