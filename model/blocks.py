"""Block simulations that give the model its parameters"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import equations, numeric
from model.numeric import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VREF = 1.2
# the divider's nominal feedback factor in each output range, by SEL: low (0) for 1.8 V, where
# two of its three units lie below VFB, and high (1) for 1.2 V, where its bottom switch opens
# and a bypass shorts the upper unit, so VFB is VOUT
NOMINAL_BETA = {0: 2 / 3, 1: 1.0}
LIGHT = 100e-6
HEAVY = 5e-3
NOISE_LOAD = 1e-3
LINE_LOW = 2.4
LINE_HIGH = 3.6
CORE_ALIVE_UA = 15.0
# the regulator's bias counts as alive above half the 1.8 V range's typical ground current;
# the 1.2 V range draws no divider current, so its check is 10 uA lower
GROUND_ALIVE_UA = {0: 25.0, 1: 15.0}
SPREAD_STEP = 0.004  # V either side of VREF at which each mismatch copy's gate current is read

# ngspice's own reltol of 1e-3 leaves VOUT loose by a millivolt, ten times the load step
# rshunt puts 1 TOhm from every node to ground (2 pA at 2 V). Without it the operating-point
# ladder of the OTA's decks failed on the extracted core with the edge injector at slow, -40 C,
# and the transient fallback's gate currents lay 0.27 to 0.61 uA off the DC solution.
OPTIONS = ".options reltol=1e-5 vntol=1e-9 abstol=1e-15 rshunt=1e12"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
ERROR_LINE = re.compile(r"^\s*(error|.*simulation\(s\) aborted|doanalyses:|.*measure.*failed)", re.I)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left the circuit off its operating point."""


def range_from_environment(environ=os.environ):
    """The output range from SIGNOFF_SEL: 0 (1.8 V) where it is absent, 1 for 1.2 V.

    A row's `at = {sel = 1}` sets it; any value other than 0 or 1 is an error, so that a
    mistyped range never runs as the 1.8 V one.
    """
    text = environ.get("SIGNOFF_SEL")
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in NOMINAL_BETA:
        raise SimulationError(f"SIGNOFF_SEL = {text!r}: 0 selects the 1.8 V range and 1 the 1.2 V range")
    return int(value)


def nominal_vout(sel):
    """VOUT of the range with no offset and the divider's nominal ratio: VREF / beta."""
    return equations.vout(VREF, 0.0, NOMINAL_BETA[sel])


def range_name(sel):
    return f"{nominal_vout(sel):.1f} V"


def divider_switches(sel, high):
    """The divider's range12 and range18 nodes in the range: `high` on the closed side's, 0 on
    the other's."""
    return (high, "0") if sel else ("0", high)


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    directory: Path
    sel: int = 0

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                directory=Path(os.environ["SIGNOFF_DIR"]),
                sel=range_from_environment(),
            )
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; run this through signoff") from None


class Simulator:
    def __init__(self, corner):
        self.corner = corner
        self.directory = corner.directory
        self.directory.mkdir(parents=True, exist_ok=True)
        (self.directory / ".spiceinit").write_text(SPICEINIT)
        cells = corner.netlist.read_text()
        self.core_included = re.search(r"^\s*\.subckt\s+core\s", cells, re.I | re.M) is not None

    def deck(self, title, body, mismatch=False, header=None):
        lines = [f"* OLERA model: {title}", f".include {header or self.corner.header}"]
        if mismatch:
            lines.append(".param MC_MM_SWITCH=1")
        lines += [OPTIONS, f".include {self.corner.netlist}"]
        if not self.core_included:
            lines.append(f".include {ROOT / 'cells' / 'core.spice'}")
        return "\n".join(lines + [body.strip(), ".end", ""])

    def run(self, name, title, body, required=(), mismatch=False, header=None):
        """Run one deck in the corner's folder and return its printed values."""
        path = self.directory / f"{name}.sp"
        path.write_text(self.deck(title, body, mismatch, header))
        print(f"model: simulating {name}", flush=True)
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=self.directory, capture_output=True, text=True
        )
        output = result.stdout + result.stderr
        (self.directory / f"{name}.log").write_text(output)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
        errors = [line for line in output.splitlines() if ERROR_LINE.match(line)]
        if errors:
            raise SimulationError(f"{name}: {errors[0].strip()}")
        try:
            return numeric.parse_values(output, required)
        except MeasurementError as error:
            raise SimulationError(f"{name}: {error}") from None

    def seeded_header(self, offset):
        """A copy of the corner's header whose mismatch seed is its own plus offset.

        A `.option seed` after the header's own changed no draw, so the copy replaces it.
        """
        text = self.corner.header.read_text()
        found = re.search(r"^\.option\s+seed\s*=\s*(\d+)\s*$", text, re.I | re.M)
        if found is None:
            raise SimulationError(f"{self.corner.header} sets no mismatch seed")
        seed = int(found.group(1)) + offset
        path = self.directory / f"header_seed_{seed}.spice"
        path.write_text(text[:found.start()] + f".option seed={seed}" + text[found.end():])
        return path

    def columns(self, name):
        return numeric.read_columns(self.directory / name, 2)


def control(lines):
    """A control block. Where the operating-point ladder fails, ngspice's transient fallback runs
    60 us with the supplies stepped, as in the small-signal benches: the default 10 us left
    REFSS 1.6 mV short of VREF in the regulator's deck at slow, -40 C. A deck that ramps its
    supplies sets its own."""
    return "\n".join([".control", "set num_threads=1", "optran 1 1 1 100n 60u 0", *lines, ".endc"])


# pass device

def measure_pass(sim, vdd, divider_current, vout):
    """Gate voltage, gm and gds of the pass device at each load, VOUT held where the divider sets it.

    The pass device carries the divider's current on top of the load.
    """
    points = {"light": (vdd, LIGHT), "heavy": (vdd, HEAVY), "noise": (vdd, NOISE_LOAD),
              "line_low": (LINE_LOW, HEAVY), "line_high": (LINE_HIGH, HEAVY)}
    steps = []
    for key, (vin, load) in points.items():
        steps += [
            f"alter vin dc = {vin}",
            f"dc vg 0 {vin} 2m",
            "let id = i(vo)",
            f"wrdata pass_{key}_gate.txt id",
        ]
    body = f"""
vin vin 0 {vdd}
vg gate 0 {vdd}
vo vout 0 {vout:.6f}
xdut vin gate vout pass
{control(steps)}
"""
    sim.run("pass_sweep", "pass device, gate swept at the divider's VOUT", body)
    result = {"divider_current": divider_current}
    gates = {}
    for key, (vin, load) in points.items():
        table = sim.columns(f"pass_{key}_gate.txt")
        current = load + divider_current
        gates[key] = numeric.crossing(table[:, 0], table[:, 1], current)

    # refine gm and gds around each gate voltage
    steps = []
    for key, (vin, load) in points.items():
        gate = gates[key]
        steps += [
            f"alter vin dc = {vin}",
            f"alter vo dc = {vout:.6f}",
            f"dc vg {gate - 0.005:.6f} {gate + 0.005:.6f} 0.5m",
            "let id = i(vo)",
            f"wrdata pass_{key}_gm.txt id",
            f"alter vg dc = {gate:.6f}",
            f"dc vo {vout - 0.01:.6f} {vout + 0.01:.6f} 1m",
            "let id = i(vo)",
            f"wrdata pass_{key}_gds.txt id",
        ]
    body = f"""
vin vin 0 {vdd}
vg gate 0 {gates['light']:.6f}
vo vout 0 {vout:.6f}
xdut vin gate vout pass
{control(steps)}
"""
    sim.run("pass_small_signal", "pass device, gm and gds at each load", body)
    for key, (vin, load) in points.items():
        gm_curve = sim.columns(f"pass_{key}_gm.txt")
        gds_curve = sim.columns(f"pass_{key}_gds.txt")
        gate = numeric.crossing(gm_curve[:, 0], gm_curve[:, 1], load + divider_current)
        gm = -numeric.slope_at(gm_curve[:, 0], gm_curve[:, 1], gate, 0.0011)
        gds = -numeric.slope_at(gds_curve[:, 0], gds_curve[:, 1], vout, 0.0051)
        if gm <= 0 or gds <= 0:
            raise MeasurementError(f"pass device at {key}: gm {gm:g} S, gds {gds:g} S")
        result[key] = {"vin": vin, "load": load, "gate": gate, "gm": gm, "gds": gds}
    return result


# divider

def measure_divider(sim, sel):
    """Ratio, resistance and thermal noise of the divider with its switches in the range's
    position, their high side at VIN, and VOUT held at the range's nominal value.

    In the 1.2 V range only leakage flows, so the resistance reads tens of GOhm, and the noise
    is the bypass's. The kit gives a fully-on nfet_g5v0d10v5 too little thermal noise, below
    zero with its gate 3.3 V above the channel; at VIN 3.3 V the bypass's gate is 2.1 V above
    it, and the bypass alone read 0.70 of 4kT gds at typical. The divider's 0.75 uVrms there
    (1.0 uVrms at 4kT gds) lies in 24 uVrms in all, which it moves by 0.05 %.

    The ratio is read again with the switches' high side at LINE_LOW and LINE_HIGH, since in
    the regulator it follows VIN. In the 1.8 V range the bottom switch's on-resistance, in
    series with the 120 kOhm below VFB, fell from 68 to 50 Ohm over that span at typical: the
    ratio fell by 41 ppm a volt, which raises VOUT by 74 uV a volt. VFB / VOUT on the
    regulator's line ramps gave 73 uV/V of the line at typical and 55 uV/V at slow, against this
    term's 74 and 55.
    """
    range12, range18 = divider_switches(sel, "on")
    body = f"""
vo vout 0 dc {nominal_vout(sel):.6g} ac 1
von on 0 {sim.corner.vdd}
xdut vout vfb 0 {range12} {range18} divider
{control([
    "op",
    "let ratio = v(vfb)/v(vout)",
    "let r_total = -v(vout)/i(vo)",
    "print ratio r_total",
    "noise v(vfb) vo dec 20 10 100k",
    "setplot previous",
    "wrdata divider_noise.txt onoise_spectrum",
    f"alter von dc = {LINE_LOW}",
    "op",
    "let ratio_line_low = v(vfb)/v(vout)",
    "print ratio_line_low",
    f"alter von dc = {LINE_HIGH}",
    "op",
    "let ratio_line_high = v(vfb)/v(vout)",
    "print ratio_line_high",
])}
"""
    values = sim.run("divider", "divider, ratio and noise at VFB", body,
                     ["ratio", "r_total", "ratio_line_low", "ratio_line_high"])
    noise = sim.columns("divider_noise.txt")
    return {"beta": values["ratio"], "r_total": values["r_total"],
            "beta_line_low": values["ratio_line_low"], "beta_line_high": values["ratio_line_high"],
            "frequency": noise[:, 0], "density": noise[:, 1] ** 2}


# OTA at the core's ports

def core_fixture(vdd, gate, vfb=VREF, gate_resistance="1m", vfb_wave="", gate_wave=""):
    """The core alone, VFB and the gate held by sources; a wave, if given, drives that source in
    a transient."""
    return f"""
vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 dc {VREF} ac 1
rref vrefsrc vref 10k
vfb vfb 0 dc {vfb:.7f} ac 1 {vfb_wave}
vg held 0 dc {gate:.6f} {gate_wave}
rgate gate held {gate_resistance}
xcore vin 0 en vref vfb gate hold core
"""


# The OTA's gate currents are read in transients and not in DC sweeps. Under signoff's simulator
# mode each point of a sweep is solved from scratch, and with the edge injector in the core the
# operating-point ladder fails on the extracted core at slow, -40 C: the transient fallback
# leaves the node voltages right but the held gate's current 0.27 to 0.61 uA off the DC
# solution, so single points of a sweep jumped by that much. A transient starts from one
# operating point and then integrates, and its currents settle within microseconds.
SETTLE = 60e-6   # s at each level before the gate current is read
AVERAGE = 10e-6  # s over which it is averaged
RAMP = 200e-6    # s of each ramp in the Gm and Rout deck


def micro(seconds):
    return f"{seconds * 1e6:g}u"


def two_point_wave(low, high):
    """VFB at low, then at high, each for SETTLE; the reads average the last AVERAGE of each."""
    return f"pwl(0 {low:.7f} {SETTLE * 1e6:g}u {low:.7f} {SETTLE * 1e6 + 1:g}u {high:.7f})"


def two_point_steps(tag):
    t1, t2 = SETTLE, 2 * SETTLE + 1e-6
    return [f"tran 0.2u {micro(t2)}",
            f"meas tran ig_low_{tag} avg i(vg) from={micro(t1 - AVERAGE)} to={micro(t1)}",
            f"meas tran ig_high_{tag} avg i(vg) from={micro(t2 - AVERAGE)} to={micro(t2)}",
            f"print ig_low_{tag} ig_high_{tag}"]


def alive_check(tag):
    return [
        f"let core_ua_{tag} = 1e6*(-i(vin))",
        f"let ready_v_{tag} = v(xcore.ready)",
        f"print core_ua_{tag} ready_v_{tag}",
    ]


def alive_in_transient(tag):
    """alive_check's figures from a transient, over the last AVERAGE of its first SETTLE."""
    window = f"from={micro(SETTLE - AVERAGE)} to={micro(SETTLE)}"
    return [
        f"meas tran vin_current_{tag} avg i(vin) {window}",
        f"meas tran ready_v_{tag} avg v(xcore.ready) {window}",
        f"let core_ua_{tag} = -1e6*vin_current_{tag}",
        f"print core_ua_{tag} ready_v_{tag}",
    ]


def check_alive(values, tag, vin):
    current = values[f"core_ua_{tag}"]
    ready = values[f"ready_v_{tag}"]
    if current < CORE_ALIVE_UA or ready < 0.5 * vin:
        raise SimulationError(
            f"core at {tag}: supply current {current:.1f} uA, ready {ready:.2f} V; the bias is not alive"
        )
    return current


def two_point_offset(first, second, what):
    """VFB less VREF where the gate current crosses zero, on the line through its values at
    VREF - SPREAD_STEP (first) and VREF + SPREAD_STEP (second)."""
    if second == first:
        raise MeasurementError(f"{what}: the gate current does not move with VFB")
    return SPREAD_STEP * (first + second) / (first - second)


def measure_ota(sim, vdd, pass_device):
    """Offset, Gm and Rout of the OTA through the core's ports at each gate voltage."""
    vsg_heavy = pass_device["heavy"]["vin"] - pass_device["heavy"]["gate"]
    conditions = {
        "light": (vdd, pass_device["light"]["gate"]),
        "heavy": (vdd, pass_device["heavy"]["gate"]),
        "noise": (vdd, pass_device["noise"]["gate"]),
        "supply_low": (LINE_LOW, LINE_LOW - vsg_heavy),
        "supply_high": (LINE_HIGH, LINE_HIGH - vsg_heavy),
    }

    # One deck a condition. With all five in one deck, stepped by `alter`, the heavy-load
    # operating point after the light-load one failed to converge at typical (gmin and source
    # stepping and the transient fallback all failed), while the same point in a deck of its
    # own converged at once. The offset is first found on the line through the gate current at
    # VREF - 4 mV and VREF + 4 mV, as for the mismatch copies: a servo on VFB failed to converge
    # at slow (the noise point), since the transient fallback cannot follow it.
    values = {}
    low, high = VREF - SPREAD_STEP, VREF + SPREAD_STEP
    for tag, (vin, gate) in conditions.items():
        coarse = sim.run(f"ota_coarse_{tag}", f"OTA at the core's ports, offset from two points, {tag}",
                         core_fixture(vin, gate, vfb=low, vfb_wave=two_point_wave(low, high))
                         + control(two_point_steps(tag)), [f"ig_low_{tag}", f"ig_high_{tag}"])
        center = VREF + two_point_offset(coarse[f"ig_low_{tag}"], coarse[f"ig_high_{tag}"], f"OTA at {tag}")

        # VFB ramped 0.6 mV across the offset with the gate held, then the held gate ramped
        # 40 mV with VFB at the offset, each over RAMP after SETTLE: dV/dt times the gate's
        # capacitance is constant along a ramp and leaves the slopes alone
        first, second = (SETTLE, SETTLE + RAMP), (2 * SETTLE + RAMP, 2 * (SETTLE + RAMP))
        vfb_wave = (f"pwl(0 {center - 0.0003:.7f} {micro(first[0])} {center - 0.0003:.7f} "
                    f"{micro(first[1])} {center + 0.0003:.7f} {micro(first[1] + 1e-6)} {center:.7f})")
        gate_wave = (f"pwl(0 {gate - 0.02:.6f} {micro(second[0])} {gate - 0.02:.6f} "
                     f"{micro(second[1])} {gate + 0.02:.6f})")
        steps = [f"tran 0.5u {micro(second[1])} 0 0.5u",
                 *alive_in_transient(tag),
                 "linearize v(vfb) v(held) i(vg)",
                 f"wrdata ota_{tag}_ramps.txt v(vfb) v(held) i(vg)"]
        body = (core_fixture(vin, gate - 0.02, vfb=center - 0.0003, vfb_wave=vfb_wave, gate_wave=gate_wave)
                + control(steps))
        values.update(sim.run(f"ota_fine_{tag}", f"OTA at the core's ports, offset, Gm and Rout, {tag}",
                              body, [f"core_ua_{tag}", f"ready_v_{tag}"]))
    result = {}
    for tag, (vin, gate) in conditions.items():
        supply = check_alive(values, tag, vin)
        ramps = numeric.read_columns(sim.directory / f"ota_{tag}_ramps.txt", 6)
        time_s = ramps[:, 0]
        fine = ramps[(time_s >= SETTLE) & (time_s <= SETTLE + RAMP)][:, [1, 5]]
        held = ramps[(time_s >= 2 * SETTLE + RAMP) & (time_s <= 2 * (SETTLE + RAMP))][:, [3, 5]]
        vfb0 = numeric.crossing(fine[:, 0], fine[:, 1])
        gm = numeric.slope_at(fine[:, 0], fine[:, 1], vfb0, 0.0002)
        rout = -1.0 / numeric.slope(held[:, 0], held[:, 1])
        if gm <= 0 or rout <= 0:
            raise MeasurementError(f"OTA at {tag}: Gm {gm:g} S, Rout {rout:g} Ohm")
        result[tag] = {"vin": vin, "gate": gate, "vos": vfb0 - VREF, "gm": gm, "rout": rout,
                       "supply_ua": supply}
    return result


def measure_core_noise(sim, vdd, ota):
    """Input-referred noise of the core at VFB, and the soft-start's own at REFSS."""
    point = ota["noise"]
    # Load the gate through 1 MOhm, whose noise is below 1 nV/rtHz at the input, so that
    # v(gate) can carry the output noise while the offset holds the gate current at zero.
    body = core_fixture(vdd, point["gate"], VREF + point["vos"], "1meg")
    steps = [
        "op", *alive_check("noise"),
        "noise v(gate) vfb dec 20 10 100k",
        "setplot previous",
        "wrdata core_noise.txt inoise_spectrum",
        "noise v(xcore.refss) vref dec 20 10 100k",
        "setplot previous",
        "wrdata softstart_noise.txt onoise_spectrum",
        "alter rref = 1m",
        "noise v(xcore.refss) vref dec 20 10 100k",
        "setplot previous",
        "wrdata rss_noise.txt onoise_spectrum",
    ]
    values = sim.run("core_noise", "core noise at 1 mA gate voltage", body + control(steps),
                     ["core_ua_noise", "ready_v_noise"])
    check_alive(values, "noise", vdd)
    core = sim.columns("core_noise.txt")
    refss = sim.columns("softstart_noise.txt")
    rss = sim.columns("rss_noise.txt")
    frequency = core[:, 0]
    for table in (refss, rss):
        if table.shape != core.shape or not np.allclose(table[:, 0], frequency):
            raise MeasurementError("noise runs on different frequency grids")
    core_density = core[:, 1] ** 2
    refss_density = refss[:, 1] ** 2
    ota_density = core_density - refss_density
    if np.any(ota_density < -1e-3 * core_density):
        raise MeasurementError("the REFSS noise exceeds the core's input-referred noise")

    # split REFSS noise by resistance: Rss and the 10 kOhm source sit in series, so their
    # noise has one transfer to REFSS, and the lowest frequency gives their ratio.
    rss_share = rss[0, 1] ** 2 / refss_density[0]
    if not 0.0 < rss_share <= 1.0 + 1e-6:
        raise MeasurementError(f"soft-start share of the REFSS noise is {rss_share:g}")
    return {
        "frequency": frequency,
        "core": core_density,
        "ota": np.clip(ota_density, 0.0, None),
        "softstart": rss_share * refss_density,
        "reference": (1.0 - rss_share) * refss_density,
    }


# mismatch spread

def measure_spread(sim, vdd, gate, copies, sel):
    """Offset of copies of the core and ratio of copies of the divider in the range, with
    mismatch on.

    Each copy runs in a deck of its own, with the corner's seed plus its index. Its offset is
    VFB where the held gate's current would cross zero, on the line through that current at
    VREF - 4 mV and VREF + 4 mV, each read at the end of 60 us of one transient (see SETTLE).
    For the 30 copies at typical (offsets -4.8 to 4.4 mV, read from a DC sweep), the
    crossing interpolated from seven points 4 mV apart differed from this one by at most 2.3 uV.
    The 30 copies in one deck, each with a servo on VFB, took 11.5 min at fast and
    ran past signoff's time-out at slow; alone, a copy with the servo failed to converge at
    typical (seed 4), while the two points converge in a few seconds.
    """
    offsets, ratios = [], []
    low, high = VREF - SPREAD_STEP, VREF + SPREAD_STEP
    vout = f"{nominal_vout(sel):.6g}"
    range12, range18 = divider_switches(sel, "vin")
    for index in range(copies):
        steps = [*two_point_steps(index),
                 *alive_in_transient(index),
                 f"meas tran tap_v_{index} avg v(vfb_div) from={micro(SETTLE - AVERAGE)} to={micro(SETTLE)}",
                 f"let ratio_{index} = tap_v_{index}/{vout}",
                 f"print ratio_{index}"]
        body = f"""
vref vrefsrc 0 {VREF}
vo vout 0 {vout}
vin vin 0 {vdd}
ren vin en 10k
rref vrefsrc vref 10k
vg gate 0 {gate:.6f}
vfb vfb 0 dc {low:.4f} {two_point_wave(low, high)}
xcore vin 0 en vref vfb gate hold core
xdiv vout vfb_div 0 {range12} {range18} divider
{control(steps)}
"""
        names = ("core_ua", "ready_v", "ratio", "ig_low", "ig_high")
        values = sim.run(f"spread_{index}", f"core and divider with mismatch, copy {index}", body,
                         [f"{name}_{index}" for name in names], mismatch=True,
                         header=sim.seeded_header(index))
        check_alive(values, str(index), vdd)
        offsets.append(two_point_offset(values[f"ig_low_{index}"], values[f"ig_high_{index}"],
                                        f"core copy {index}"))
        ratios.append(values[f"ratio_{index}"])
    return {"offsets": np.array(offsets), "ratios": np.array(ratios)}


# whole regulator

# The regulator assembled from its blocks as in cells/olera.spice but for the output discharge,
# which HOLD keeps off in regulation, with the wire loads and the 200 pF of MIM of the benches.
# As in the benches, SEL is driven through 10 kOhm from a copy of VIN scaled by sel, so the
# select's weak pull-down takes no current from VIN and stays out of the ground current.
REGULATOR = """xcore vin 0 en vref vfb gate hold core
xpass vin gate vout pass
xcomp gate vout 0 comp
xpiece gate vout vin 0 vref hold range12 range18 piece
xdiv vout vfb 0 range12 range18 divider
xsel vin 0 selpin range12 range18 select
xpull vin 0 vref vout hold range12 pulldown
xlim vin 0 gate gate vout vref hold limit
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k
cwg gate 0 10f
cwf vfb 0 10f
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
"""


def regulator(sel):
    """The assembly with SEL at VIN for the 1.2 V range (sel 1), at 0 for the 1.8 V range."""
    if sel not in NOMINAL_BETA:
        raise SimulationError(f"no range for sel = {sel!r}")
    return REGULATOR.format(sel=sel)


def measure_regulator_line(sim, sel):
    """VOUT against VIN from LINE_LOW to LINE_HIGH at the heavy load, from slow ramps.

    As in the ``line`` bench, VIN ramps up over 1.2 ms and back after 100 us at LINE_LOW (with
    40 us the first 10 mV of the ramp read a 0.1 mV step at slow), and the mean of the two ramps
    at each VIN is the static curve, since VOUT lags each ramp by a small error of opposite
    sign. A DC sweep of VIN is solved point by point from scratch under signoff's simulator
    mode; at slow, -40 C, where the ladder fell back to the transient, 9 of its 25 points read
    a ground current off the others' smooth curve near 40 uA (23 to 55 uA) and VOUT up to
    1.4 mV off.
    """
    body = f"""
vin vin 0 pwl(0 {LINE_LOW} 100u {LINE_LOW} 1300u {LINE_HIGH} 1310u {LINE_HIGH} 2510u {LINE_LOW})
ren vin en 10k
vref vrefsrc 0 {VREF}
rref vrefsrc vref 10k
{regulator(sel)}vsense vout vl 0
bload vl 0 i = {HEAVY}*tanh(max(v(vl),0)/0.2)
{control([
    "optran 1 1 1 100n 60u 10u",
    "save v(vin) v(vout) i(vin) i(vsense)",
    "tran 10u 2510u 0 4u",
    "let ramps = (time ge 100u)",
    "let ground_line_min_ua = 1e6*vecmin(-i(vin) - i(vsense) + 1*(1 - ramps))",
    "print ground_line_min_ua",
    "linearize v(vin) v(vout)",
    "let vline = v(vin)[10,130]",
    "let vout = v(vout)",
    "let up = vout[10,130]",
    "let down = vout[251,131]",
    "let static = (up + down)/2",
    "let points = length(static)",
    "print points",
    # with VIN's 121 points as the scale: wrdata runs over the plot's own scale, 252 points,
    # and wrote memory past the end of the two vectors, which read as NaN in one run at typical
    "setscale vline",
    "wrdata regulator_line.txt static",
])}
"""
    values = sim.run("regulator_line", "regulator transistors over VIN at 5 mA, slow ramps", body,
                     ["ground_line_min_ua", "points"])
    if values["points"] != 121:
        raise SimulationError(f"regulator_line: {values['points']:g} points on the ramps, expected 121")
    return values


def measure_regulator(sim, vdd, expected, sel):
    """Transistor figures of the regulator assembled from its blocks, in the range of sel.

    VOUT must lie within 2 % of the model's expected value (36 mV at 1.8 V, 24 mV at 1.2 V),
    or the operating point is taken as failed.
    """
    body = f"""
vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 dc {VREF} ac 1
rref vrefsrc vref 10k
{regulator(sel)}vload ctl 0 {LIGHT}
vsense vout vl 0
bload vl 0 i = v(ctl)*tanh(max(v(vl),0)/0.2)
{control([
    "op",
    "let ground_ua = 1e6*(-i(vin) - i(vsense))",
    "let refss_error_mv = 1e3*(v(xcore.refss) - v(vref))",
    "let vout_op_v = v(vout)",
    "print ground_ua refss_error_mv vout_op_v",
    f"dc vload {LIGHT} {HEAVY} {HEAVY - LIGHT}",
    "let ground = 1e6*(-i(vin) - i(vsense))",
    "let vout_light_v = v(vout)[0]",
    "let vout_heavy_v = v(vout)[1]",
    "let ground_load_min_ua = vecmin(ground)",
    "print vout_light_v vout_heavy_v ground_load_min_ua",
    f"alter vload dc = {NOISE_LOAD}",
    "op",
    "let ground_noise_ua = 1e6*(-i(vin) - i(vsense))",
    "let refss_noise_mv = 1e3*(v(xcore.refss) - v(vref))",
    "let vout_noise_v = v(vout)",
    "print ground_noise_ua refss_noise_mv vout_noise_v",
    "noise v(vout) vref dec 20 10 100k",
    "setplot previous",
    "wrdata regulator_noise.txt onoise_spectrum",
])}
"""
    required = ["ground_ua", "refss_error_mv", "vout_op_v", "vout_light_v", "vout_heavy_v",
                "ground_load_min_ua", "ground_noise_ua", "refss_noise_mv", "vout_noise_v"]
    values = sim.run("regulator", "regulator transistors at 0.1, 1 and 5 mA", body, required)
    values.update(measure_regulator_line(sim, sel))
    for name in ("ground_ua", "ground_load_min_ua", "ground_line_min_ua", "ground_noise_ua"):
        if values[name] < GROUND_ALIVE_UA[sel]:
            raise SimulationError(f"regulator: {name} = {values[name]:.1f} uA, the bias is not alive")
    for name in ("vout_op_v", "vout_noise_v"):
        if abs(values[name] - expected) > 0.02 * expected:
            raise SimulationError(
                f"regulator: {name} = {values[name]:.4f} V against {expected:.4f} V, off regulation")
    for name in ("refss_error_mv", "refss_noise_mv"):
        if abs(values[name]) > 1.0:
            raise SimulationError(f"regulator: {name} = {values[name]:.3f} mV, REFSS not settled")
    # VIN and the mean of VOUT on the two ramps, one row a point. The first and last 50 mV are
    # left out: at the ramps' turns the two lags differ, which put
    # 0.1 mV steps into the ends of the mean at slow.
    line = numeric.read_columns(sim.directory / "regulator_line.txt", 2)
    if len(line) != int(values["points"]):
        raise SimulationError(f"regulator_line.txt: {len(line)} rows, expected {values['points']:g}")
    line = line[5:-5]
    noise = sim.columns("regulator_noise.txt")
    return {
        "vout_light": values["vout_light_v"],
        "vout_heavy": values["vout_heavy_v"],
        "ground_ua": values["ground_ua"],
        "line_vin": line[:, 0],
        "line_vout": line[:, 1],
        "noise_frequency": noise[:, 0],
        "noise_density": noise[:, 1] ** 2,
    }
