"""OLERA model bench"""

import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, equations, numeric  # noqa: E402

COPIES = 30


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    print(f"model: {text}", flush=True)


def same_grid(*frequencies):
    first = frequencies[0]
    for other in frequencies[1:]:
        if other.shape != first.shape or not np.allclose(other, first):
            raise numeric.MeasurementError("noise spectra are on different frequency grids")
    return first


def build(corner, sim):
    """Measure every block at the corner, in its output range, and evaluate the model's equations."""
    divider = blocks.measure_divider(sim, corner.sel)
    beta = divider["beta"]
    vout_divided = equations.vout(blocks.VREF, 0.0, beta)
    divider_current = vout_divided / divider["r_total"]
    pass_device = blocks.measure_pass(sim, corner.vdd, divider_current, vout_divided)
    ota = blocks.measure_ota(sim, corner.vdd, pass_device)
    noise = blocks.measure_core_noise(sim, corner.vdd, ota)
    spread = blocks.measure_spread(sim, corner.vdd, pass_device["noise"]["gate"], COPIES, corner.sel)

    light, heavy = ota["light"], ota["heavy"]
    gain_light = equations.ota_gain(light["gm"], light["rout"])
    gain_heavy = equations.ota_gain(heavy["gm"], heavy["rout"])
    gain_mean = 0.5 * (gain_light + gain_heavy)
    dvgate = pass_device["heavy"]["gate"] - pass_device["light"]["gate"]

    # load regulation
    step = equations.load_step(heavy["vos"] - light["vos"], beta)
    step_linear = equations.load_step(equations.offset_step(dvgate, gain_mean), beta)

    # line regulation at 5 mA
    dvin = blocks.LINE_HIGH - blocks.LINE_LOW
    supply = (ota["supply_high"]["vos"] - ota["supply_low"]["vos"]) / dvin
    tracking = (pass_device["line_high"]["gate"] - pass_device["line_low"]["gate"]) / dvin
    tracking_small = equations.gate_tracking(pass_device["heavy"]["gm"], pass_device["heavy"]["gds"])
    ratio_slope = (divider["beta_line_high"] - divider["beta_line_low"]) / dvin
    line_loop = equations.line_regulation(supply, tracking, gain_heavy, beta)
    line_divider = equations.divider_line(blocks.VREF + heavy["vos"], beta, ratio_slope)
    line = line_loop + line_divider

    # random error
    sigma_vos = float(np.std(spread["offsets"], ddof=1))
    sigma_beta = float(np.std(spread["ratios"], ddof=1))
    vout = equations.vout(blocks.VREF, light["vos"], beta)
    sigma = equations.sigma_vout(sigma_vos, sigma_beta, beta, vout)

    # output noise at 1 mA
    frequency = same_grid(noise["frequency"], divider["frequency"])
    sources = {"ota": noise["ota"], "softstart": noise["softstart"],
               "reference": noise["reference"], "divider": divider["density"]}
    noise_total = equations.output_noise(frequency, list(sources.values()), beta)
    noise_parts = {name: equations.output_noise(frequency, [density], beta)
                   for name, density in sources.items()}

    return {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "sel": corner.sel, "vout_nominal": blocks.nominal_vout(corner.sel),
        "beta": beta, "r_total": divider["r_total"], "sigma_beta": sigma_beta,
        "pass": {key: value for key, value in pass_device.items() if isinstance(value, dict)},
        "ota": ota, "gain_light": gain_light, "gain_heavy": gain_heavy,
        "vos_mean_copies": float(np.mean(spread["offsets"])), "sigma_vos": sigma_vos,
        "offsets": spread["offsets"].tolist(), "ratios": spread["ratios"].tolist(),
        "vout": vout, "step": step, "step_linear": step_linear,
        "supply_sensitivity": supply, "tracking": tracking, "tracking_small_signal": tracking_small,
        "ratio_slope": ratio_slope, "line_loop": line_loop, "line_divider": line_divider,
        "line": line, "sigma": sigma, "noise_total": noise_total, "noise_parts": noise_parts,
        "frequency": frequency.tolist(),
        "densities_at_vout": {name: equations.density_at_vout(density, beta).tolist()
                              for name, density in sources.items()},
    }


def compare(corner, sim, model):
    """Simulate the regulator's transistors and print them beside the model."""
    regulator = blocks.measure_regulator(sim, corner.vdd, model["vout"], corner.sel)
    step = regulator["vout_heavy"] - regulator["vout_light"]
    vin, vout_line = regulator["line_vin"], regulator["line_vout"]
    line = (vout_line[-1] - vout_line[0]) / (vin[-1] - vin[0])
    line_spread = float(vout_line.max() - vout_line.min())
    noise = numeric.rms(regulator["noise_frequency"], regulator["noise_density"])
    dvin = blocks.LINE_HIGH - blocks.LINE_LOW

    note("parameters from block simulations at this corner")
    figure("beta", model["beta"])
    figure("divider_kohm", model["r_total"] / 1e3)
    for key in ("light", "heavy"):
        device = model["pass"][key]
        figure(f"pass_gate_{key}_v", device["gate"])
        figure(f"pass_gm_{key}_ms", 1e3 * device["gm"])
        figure(f"pass_gds_{key}_us", 1e6 * device["gds"])
        stage = model["ota"][key]
        figure(f"ota_vos_{key}_uv", 1e6 * stage["vos"])
        figure(f"ota_gm_{key}_us", 1e6 * stage["gm"])
        figure(f"ota_rout_{key}_mohm", 1e-6 * stage["rout"])
    figure("ota_gain_db", 20 * np.log10(0.5 * (model["gain_light"] + model["gain_heavy"])))
    figure("ota_supply_uv_per_v", 1e6 * model["supply_sensitivity"])
    figure("gate_tracking", model["tracking"])
    figure("gate_tracking_small_signal", model["tracking_small_signal"])
    figure("divider_slope_ppm_per_v", 1e6 * model["ratio_slope"] / model["beta"])
    figure("ota_sigma_vos_mv", 1e3 * model["sigma_vos"])
    figure("divider_sigma_ppm", 1e6 * model["sigma_beta"] / model["beta"])

    note("model against transistors, same corner")
    figure("model_vout_v", model["vout"], 8)
    figure("transistor_vout_v", regulator["vout_light"], 8)
    figure("model_step_uv", 1e6 * model["step"])
    figure("model_step_linear_uv", 1e6 * model["step_linear"])
    figure("transistor_step_uv", 1e6 * step)
    figure("model_line_uv_per_v", 1e6 * model["line"])
    figure("model_line_divider_uv_per_v", 1e6 * model["line_divider"])
    figure("transistor_line_uv_per_v", 1e6 * line)
    figure("model_rejection_db", equations.rejection_db(dvin, model["line"] * dvin))
    figure("transistor_rejection_db", equations.rejection_db(dvin, line_spread))
    figure("model_sigma_mv", 1e3 * model["sigma"])
    for name, value in model["noise_parts"].items():
        figure(f"model_noise_{name}_uvrms", 1e6 * value)
    figure("model_noise_uvrms", 1e6 * model["noise_total"])
    figure("noise_uvrms", 1e6 * noise)
    figure("ground_current_ua", regulator["ground_ua"])

    # explain the differences
    gain_change = 100 * (model["gain_heavy"] / model["gain_light"] - 1)
    note(f"load step: model {1e6 * (model['step'] - step):+.3f} uV from the transistors; the offset is "
         f"read at each load's gate voltage, while Gm Rout alone misses by "
         f"{1e6 * (model['step_linear'] - step):+.2f} uV because the gain moves {gain_change:+.0f} % over the "
         f"gate swing")
    note(f"line: model {100 * (model['line'] / line - 1):+.1f} % from the transistors; it includes "
         f"{1e6 * model['line_divider']:+.1f} uV/V from the divider's ratio, read with the switch gates at "
         f"VIN {blocks.LINE_LOW:g} and {blocks.LINE_HIGH:g} V, while the supply term is still taken at the "
         f"5 mA VSG of VIN {corner.vdd:g} V and the gate term with the gain there, though the pass "
         f"device's VSG and the OTA's gain change along the VIN sweep")
    note(f"noise: model {100 * (model['noise_total'] / noise - 1):+.2f} % from .noise; the model takes "
         f"the closed-loop gain as 1/beta up to 100 kHz and leaves out the pass device's own noise")
    note("sigma: from copies of the core and divider at this corner's temperature; the regulation "
         "samples are other draws at -40 and 125 C, and 30 draws fix a sigma to about 13 %")
    ratio = equations.agreement_ratio(model["step"], step)
    figure("agreement_ratio", ratio)
    return {"transistor_step": step, "transistor_line": line, "transistor_line_spread": line_spread,
            "transistor_noise": noise, "transistor_vout": regulator["vout_light"],
            "transistor_frequency": regulator["noise_frequency"].tolist(),
            "transistor_density": regulator["noise_density"].tolist(),
            "agreement_ratio": ratio}


def main():
    start = time.time()
    try:
        corner = blocks.Corner.from_environment()
        sim = blocks.Simulator(corner)
        note(f"corner {corner.name}, VIN {corner.vdd} V, {corner.temp} C, "
             f"{blocks.range_name(corner.sel)} range (SEL {'high' if corner.sel else 'low'}); "
             f"every figure is from the netlist in {corner.netlist.name}")
        model = build(corner, sim)
        model.update(compare(corner, sim, model))
    except (blocks.SimulationError, numeric.MeasurementError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        return 1
    (corner.directory / "model.json").write_text(json.dumps(model, indent=1, default=float))
    note(f"done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
