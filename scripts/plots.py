#!/usr/bin/env python3
"""OLERA datasheet plots"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "plots"
OUT = ROOT / "doc" / "plots"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
TOP = BUILD / "olera_extracted.spice"

# typical corner of the specification
CORNER = "tt"
TEMP = 27
VDD = 3.3
SOURCE = f"{CORNER}, {VDD} V, {TEMP} C, extracted core"

# at most two simulations at once on the shared machine
WORKERS = 2


def top():
    """Write the regulator's top level with the extracted core in place of the schematic one."""
    if not EXTRACTED.exists():
        raise SystemExit(f"plots: {EXTRACTED} not found: run make layout, then signoff extract signoff/core.toml core")
    if not re.search(r"^\.subckt core VIN VSS EN VREF VFB GATE HOLD\s*$", EXTRACTED.read_text(), flags=re.M | re.I):
        raise SystemExit(f"plots: {EXTRACTED} has no subcircuit core VIN VSS EN VREF VFB GATE HOLD")
    text = (ROOT / "cells" / "olera.spice").read_text()
    for cell in ("bias", "softstart", "ota", "edge", "core"):
        text, count = re.subn(rf"^\.include {cell}\.spice\n", "", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"plots: cells/olera.spice has no single include of {cell}.spice")
    text = re.sub(r"^\.include (\S+)$", rf".include {ROOT}/cells/\1", text, flags=re.M)
    text = text.replace("\n.subckt olera", f"\n.include {EXTRACTED}\n\n.subckt olera", 1)
    BUILD.mkdir(parents=True, exist_ok=True)
    TOP.write_text(text)
    print(f"plots: wrote {TOP.relative_to(ROOT)} with {EXTRACTED.relative_to(ROOT)}")


def deck(bench, params, vectors, saved=(), swaps=None, plot=None):
    """Return a bench on the extracted top, with the kit, the corner and a wrdata of vectors."""
    text = (ROOT / "benches" / bench).read_text()
    text, count = re.subn(r"^\.include \.\./cells/olera\.spice$", f".include {TOP}", text, flags=re.M)
    if count != 1 or "../cells/" in text:
        raise SystemExit(f"plots: {bench} does not include ../cells/olera.spice alone")
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"plots: {bench} has no single .param {name}")
    for old, new in (swaps or {}).items():
        if text.count(old + "\n") != 1:
            raise SystemExit(f"plots: {bench} has no single line '{old}'")
        text = text.replace(old + "\n", new + "\n")
    if text.count(".control\n") != 1 or text.count(".endc") != 1:
        raise SystemExit(f"plots: {bench} has no single control block")
    if saved:
        text = text.replace(".control\n", f".control\nsave {' '.join(saved)}\n")
    write = (f"setplot {plot}\n" if plot else "") + "set wr_singlescale\nset wr_vecnames\n"
    text = text.replace(".endc", f"{write}wrdata data.txt {' '.join(vectors)}\n.endc")
    head = f"* plot run of {bench}\n.lib {LIB} {CORNER}\n.temp {TEMP}\n"
    return head + text.split("\n", 1)[1]


def run(name, text, columns):
    """Run one deck in its own folder and return the columns that wrdata wrote and the log."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "data.txt"
    data.unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    print(f"plots: running {name}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or not data.exists():
        raise SystemExit(f"plots: {name} failed, see {folder / 'run.log'}")
    names = data.read_text().split("\n", 1)[0].split()
    values = np.loadtxt(data, skiprows=1)
    if len(names) != columns or values.ndim != 2 or values.shape[1] != columns:
        raise SystemExit(f"plots: {name} wrote {names} and {values.shape} values, expected {columns} columns")
    print(f"plots: {name} done in {time.monotonic() - start:.0f} s", flush=True)
    return values, log


def figure(name, log, run_name):
    """Return the last value that the bench printed for name."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.M)
    if not found:
        raise SystemExit(f"plots: {run_name} printed no {name}")
    return float(found[-1])


def guard(bench, message, log, run_name):
    """Fail when the bench's own operating-point guard fired."""
    if message not in (ROOT / "benches" / bench).read_text():
        raise SystemExit(f"plots: {bench} no longer echoes '{message}'")
    if message in log:
        raise SystemExit(f"plots: {run_name} reports: {message}")


def decks():
    """Return every run that the plots need as (name, deck, columns)."""
    jobs = [("load_step", deck("load_step.sp", {"vdd": VDD}, ["v(vout)", "v(ctl)"], ["v(ctl)"]), 3)]
    for iload in ("100u", "5m"):
        text = deck("startup.sp", {"vdd": VDD, "iload": iload}, ["v(vin)", "v(vout)"], ["v(vin)"])
        jobs.append((f"startup_{iload}", text, 3))
    for iload in ("100u", "5m"):
        text = deck("loop.sp", {"vdd": VDD, "iload": iload}, ["gain_db", "phase_deg"])
        jobs.append((f"loop_{iload}", text, 3))
    vectors = ["v(vin)", "v(vout)", "i(vsense)"]
    jobs.append(("regulation_vin", deck("regulation.sp", {"vdd": VDD}, vectors, ["v(vin)"]), 4))
    # VIN held at 3.3 V while the load ramps slowly over the whole run
    swaps = {"vin vin 0 pwl(0 {vdd} 5u 2.4 10u 2.4 1010u 3.6 1026u 3.6 2026u 2.4)": "vin vin 0 {vdd}",
             "vload ctl 0 pwl(0 100u 1010u 100u 1016u 5m)": "vload ctl 0 pwl(0 100u 10u 100u 2026u 5m)"}
    jobs.append(("regulation_load", deck("regulation.sp", {"vdd": VDD}, vectors, ["v(vin)"], swaps), 4))
    jobs.append(("noise", deck("noise.sp", {"vdd": VDD}, ["onoise_spectrum"], plot="noise1"), 2))
    for iload in ("100u", "5m"):
        text = deck("vin_step.sp", {"vdd": VDD, "iload": iload}, ["v(vin)", "v(vout)"], ["v(vin)"])
        jobs.append((f"vin_step_{iload}", text, 3))
    for iload in ("100u", "5m"):
        text = deck("mode_change.sp", {"vdd": VDD, "iload": iload}, ["v(selpin)", "v(vout)"], ["v(selpin)"])
        jobs.append((f"mode_change_{iload}", text, 3))
    jobs.append(("short", deck("short.sp", {"vdd": VDD}, ["i(vin)", "v(vout)"]), 3))
    return jobs


def runs(jobs):
    """Run the jobs two at a time and return their results by name."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    futures = {name: pool.submit(run, name, text, columns) for name, text, columns in jobs}
    try:
        return {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)


def load_step(results):
    values, log = results["load_step"]
    guard("load_step.sp", "regulator not settled before the step", log, "load_step")
    undershoot = figure("undershoot_mv", log, "load_step")
    overshoot = figure("overshoot_mv", log, "load_step")
    time_s, vout, load = values.T

    # settle time within 5 mV of the level reached just before the next edge
    settles = []
    for edge, end in ((20e-6, 50e-6), (50e-6, 80e-6)):
        window = (time_s >= edge) & (time_s <= end)
        level = vout[(time_s >= end - 2e-6) & window].mean()
        outside = window & (np.abs(vout - level) > 5e-3)
        if not outside.any():
            raise SystemExit("plots: load_step shows no step at an edge")
        settles.append((time_s[outside].max() - edge) * 1e6)

    # draw a window of 10 us around each edge
    fig, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=(6, 4), height_ratios=(3, 1))
    for column, (edge, settle, label) in enumerate(((20e-6, settles[0], "0.1 to 5 mA"),
                                                    (50e-6, settles[1], "5 to 0.1 mA"))):
        upper, lower = axes[:, column]
        shown = (time_s >= edge - 2e-6) & (time_s <= edge + 8e-6)
        upper.plot(time_s[shown] * 1e6, vout[shown] * 1e3)
        upper.axvline((edge + settle * 1e-6) * 1e6, color="0.5", linestyle=":", linewidth=1)
        upper.set_title(f"{label}, within 5 mV in {settle:.1f} us", fontsize=9)
        lower.plot(time_s[shown] * 1e6, load[shown] * 1e3, color="C1")
        lower.set_xlabel("time (us)")
        for axis in (upper, lower):
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("VOUT (mV)")
    axes[1, 0].set_ylabel("load (mA)")
    fig.suptitle(f"load_step: 1 us edges, undershoot {undershoot:.1f} mV, overshoot {overshoot:.1f} mV\n{SOURCE}",
                 fontsize=10)
    save(fig, "load_step.png")
    print(f"plots: load_step ({SOURCE}): undershoot {undershoot:.1f} mV, overshoot {overshoot:.1f} mV, "
          f"within 5 mV {settles[0]:.1f} us after the rising edge starts and {settles[1]:.1f} us after the falling one")


def startup(results):
    fig, axis = plt.subplots(figsize=(6, 3.5))
    time_s, vin, _ = results["startup_100u"][0].T
    axis.plot(time_s * 1e6, vin, color="0.6", label="VIN")
    notes = []
    for name, iload in (("startup_100u", "0.1 mA"), ("startup_5m", "5 mA")):
        values, log = results[name]
        guard("startup.sp", "bias dead, or VOUT below -0.3 V", log, name)
        settle = figure("settle_us", log, name)
        peak = figure("vout_peak_v", log, name)
        axis.plot(values[:, 0] * 1e6, values[:, 2], label=f"VOUT, {iload}")
        notes.append(f"{iload}: settled within 2 % in {settle:.1f} us, peak {peak:.4f} V")
    axis.axhline(1.9, color="r", linestyle=":", linewidth=1, label="1.9 V peak limit")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"startup: VIN 0 to 3.3 V in 10 us, EN high\n{SOURCE}", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, alpha=0.3)
    save(fig, "startup.png")
    print(f"plots: startup ({SOURCE}): " + "; ".join(notes))


def loop(results):
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    notes = []
    for name, iload, color in (("loop_100u", "0.1 mA", "C0"), ("loop_5m", "5 mA", "C1")):
        values, log = results[name]
        guard("loop.sp", "not one 0 dB crossing", log, name)
        margin = figure("pm_deg", log, name)
        crossover = figure("ugf_hz", log, name)
        gain_margin = figure("gm_db", log, name)
        frequency, gain, phase = values.T
        upper.semilogx(frequency, gain, color=color,
                       label=f"{iload}: PM {margin:.1f} deg at {crossover / 1e6:.2f} MHz, GM {gain_margin:.1f} dB")
        lower.semilogx(frequency, phase, color=color)
        upper.plot(crossover, 0, "o", color=color, markersize=4)
        lower.vlines(crossover, -180, margin - 180, color=color, linewidth=2)
        notes.append(f"{iload}: phase margin {margin:.1f} deg at {crossover / 1e6:.3f} MHz, "
                     f"gain margin {gain_margin:.1f} dB")
    upper.axhline(0, color="0.5", linewidth=1)
    lower.axhline(-180, color="0.5", linewidth=1)
    upper.set_ylabel("loop gain (dB)")
    upper.set_ylim(-60, 120)
    upper.set_title(f"loop: two-injection loop gain at VFB\n{SOURCE}", fontsize=10)
    upper.legend(fontsize=8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylim(-270, 0)
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    save(fig, "loop.png")
    print(f"plots: loop ({SOURCE}): " + "; ".join(notes))


def regulation(results):
    for name in ("regulation_vin", "regulation_load"):
        guard("regulation.sp", "bias dead", results[name][1], name)

    # each load over its own VIN ramp, as the bench judges them
    time_s, vin_all, vout_all, _ = results["regulation_vin"][0].T
    windows = {"0.1 mA": (10e-6, 1010e-6), "5 mA": (1026e-6, 2026e-6)}
    fig, axis = plt.subplots(figsize=(6, 3.5))
    notes = []
    for iload, (start, stop) in windows.items():
        inside = (time_s >= start) & (time_s <= stop)
        if inside.sum() < 50:
            raise SystemExit(f"plots: regulation_vin has {inside.sum()} points in its {iload} ramp")
        vin, vout = vin_all[inside], vout_all[inside]
        error = (vout - 1.8) * 1e3
        axis.plot(vin, error, label=f"{iload}")
        notes.append(f"{iload}: {error.min():+.2f} to {error.max():+.2f} mV "
                     f"({error.max() - error.min():.2f} mV over VIN)")
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("VOUT - 1.8 V (mV)")
    axis.set_title(f"regulation: VOUT over VIN, 1 ms ramps\n{SOURCE}", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(fig, "line_regulation.png")
    print(f"plots: regulation over VIN ({SOURCE}): " + "; ".join(notes))

    time_s, _, vout, current = results["regulation_load"][0].T
    inside = time_s >= 10e-6
    vout, current = vout[inside], current[inside]
    error = (vout - 1.8) * 1e3
    fig, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(current * 1e3, error)
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("VOUT - 1.8 V (mV)")
    axis.set_title(f"regulation: VOUT over load at VIN 3.3 V, 2 ms ramp\n{SOURCE}", fontsize=10)
    axis.grid(True, alpha=0.3)
    save(fig, "load_regulation.png")
    print(f"plots: regulation over load ({SOURCE}): {error[0]:+.2f} mV at {current[0] * 1e3:.1f} mA, "
          f"{error[-1]:+.2f} mV at {current[-1] * 1e3:.1f} mA ({error[0] - error[-1]:.2f} mV load regulation)")


def noise(results):
    values, log = results["noise"]
    guard("noise.sp", "operating point off regulation", log, "noise")
    total = figure("vout_uvrms", log, "noise")
    frequency, density = values.T
    if frequency[0] > 10 or frequency[-1] < 100e3:
        raise SystemExit(f"plots: noise spans {frequency[0]:g} to {frequency[-1]:g} Hz, not 10 Hz to 100 kHz")
    at = {point: np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))) for point in (1e3, 10e3)}

    fig, axis = plt.subplots(figsize=(6, 3.5))
    axis.loglog(frequency, density * 1e9)
    for point, value in at.items():
        axis.plot(point, value * 1e9, "o", color="C1", markersize=4)
        axis.annotate(f"{value * 1e9:.0f} nV/sqrt(Hz)", (point, value * 1e9), xytext=(4, 6),
                      textcoords="offset points", fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title(f"noise: VOUT noise density at 1 mA\n{SOURCE}", fontsize=10)
    axis.text(0.99, 0.95, f"{total:.1f} uVrms from 10 Hz to 100 kHz", transform=axis.transAxes,
              ha="right", va="top", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(fig, "noise.png")
    print(f"plots: noise ({SOURCE}): {at[1e3] * 1e9:.0f} nV/sqrt(Hz) at 1 kHz, {at[10e3] * 1e9:.0f} nV/sqrt(Hz) "
          f"at 10 kHz, {total:.1f} uVrms from 10 Hz to 100 kHz")


def stacked(results, runs, window, labels, describe, input_scale=1.0):
    """Plot a driven input above VOUT for each run; return one note a run.

    labels holds the input's and VOUT's axis labels and VOUT's scale; describe turns a run's
    name and log into its legend entry and note. input_scale multiplies the upper trace.
    """
    (input_label, output_label, scale) = labels
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), height_ratios=(1, 2))
    notes = []
    for index, (name, iload) in enumerate(runs):
        values, log = results[name]
        label, note = describe(name, log)
        time_s, driven, vout = values.T
        shown = (time_s >= window[0]) & (time_s <= window[1])
        if index == 0:
            upper.plot(time_s[shown] * 1e6, driven[shown] * input_scale, color="0.4")
        lower.plot(time_s[shown] * 1e6, vout[shown] * scale, label=f"{iload}, {label}")
        notes.append(f"{iload}: {note}")
    upper.set_ylabel(input_label)
    lower.set_ylabel(output_label)
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    return fig, lower, notes


def vin_step(results):
    def describe(name, log):
        guard("vin_step.sp", "regulator not settled before the step", log, name)
        excursion = figure("excursion_mv", log, name)
        return f"largest excursion {excursion:.1f} mV", f"{excursion:.1f} mV"

    runs = (("vin_step_100u", "0.1 mA"), ("vin_step_5m", "5 mA"))
    fig, lower, notes = stacked(results, runs, (25e-6, 70e-6), ("VIN (V)", "VOUT (mV)", 1e3), describe)
    lower.legend(loc="upper right", fontsize=8)
    fig.suptitle(f"vin_step: VIN 2.4 to 3.6 V and back, 1 us edges\n{SOURCE}", fontsize=10)
    save(fig, "vin_step.png")
    print(f"plots: vin_step ({SOURCE}): largest excursion " + "; ".join(notes))


def mode_change(results):
    def describe(name, log):
        guard("mode_change.sp", "regulator not settled in the 1.8 V range before the change", log, name)
        lowest = figure("vout_low_v", log, name)
        settle = figure("settle_us", log, name)
        return (f"lowest {lowest:.3f} V, settled in {settle:.2f} us",
                f"lowest {lowest:.4f} V, settled in {settle:.2f} us")

    runs = (("mode_change_100u", "0.1 mA"), ("mode_change_5m", "5 mA"))
    fig, lower, notes = stacked(results, runs, (25e-6, 110e-6), ("SEL (V)", "VOUT (V)", 1.0), describe)
    lower.legend(loc="lower right", fontsize=8)
    fig.suptitle(f"mode_change: SEL high at 30 us and low at 70 us\n{SOURCE}", fontsize=10)
    save(fig, "mode_change.png")
    print(f"plots: mode_change ({SOURCE}): " + "; ".join(notes))


def short(results):
    log = results["short"][1]
    guard("short.sp", "regulator not settled before the short, or the run ended early", log, "short")
    limited = figure("pass_current_ma", log, "short")
    peak = figure("pass_peak_ma", log, "short")
    vout_mv = figure("vout_short_mv", log, "short")
    release = figure("release_peak_v", log, "short")
    settle = figure("settle_us", log, "short")

    def describe(name, log):
        return (f"{limited:.1f} mA shorted\nreleased: peak {release:.4f} V, within 2 % in {settle:.2f} us",
                f"{limited:.1f} mA shorted")

    # draw the pass current as VIN's source current with its sign flipped
    labels = ("VIN current (mA)", "VOUT (V)", 1.0)
    fig, lower, _ = stacked(results, (("short", "1 mA load"),), (5e-6, 40e-6), labels, describe, input_scale=-1e3)
    upper = fig.axes[0]
    upper.set_ylim(0, None)
    upper.text(10.4, peak * 0.9, f"{peak:.1f} mA peak at the edge", fontsize=8, va="top")
    lower.legend(loc="center left", bbox_to_anchor=(0.2, 0.5), fontsize=8)
    fig.suptitle(f"short: VOUT through 1 Ohm from 10 to 30.2 us, 100 ns edges\n{SOURCE}", fontsize=10)
    save(fig, "short.png")
    print(f"plots: short ({SOURCE}): {limited:.1f} mA shorted, {peak:.1f} mA peak at the edge, VOUT {vout_mv:.1f} mV "
          f"shorted, release peak {release:.4f} V, within 2 % {settle:.2f} us after the release")


def save(fig, name):
    OUT.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=90)
    plt.close(fig)
    size = (OUT / name).stat().st_size
    if size > 100e3:
        raise SystemExit(f"plots: doc/plots/{name} is {size / 1e3:.0f} kB, over 100 kB")
    print(f"plots: wrote doc/plots/{name} ({size / 1e3:.0f} kB)")


def main():
    if not LIB.exists():
        raise SystemExit(f"plots: model library not found: {LIB}")
    start = time.monotonic()
    top()
    results = runs(decks())
    load_step(results)
    startup(results)
    loop(results)
    regulation(results)
    noise(results)
    vin_step(results)
    mode_change(results)
    short(results)
    print(f"plots: done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
