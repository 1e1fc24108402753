import dataclasses
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import charges, loop, model, ota_runs

VALID_CODES = tuple(range(56))
SAMPLE_CODES = (0, 32, 55)
SPUR_CODES = (0, 32, 55)
NOISE_SEED = 1


def measure(folder, header, netlist, codes, kelvin):
    """Block runs at this corner and sample, and the model that they parameterise, per code."""
    folders = {name: Path(folder) / name for name in ("charges", "gain", "settling", "noise", "supply")}
    for one in folders.values():
        one.mkdir(parents=True, exist_ok=True)
    ratios = charges.ratios(folders["charges"], header, netlist, codes)
    blocks = {
        "kelvin": kelvin,
        "ratios": {name: dataclasses.asdict(ratio) for name, ratio in ratios.items()},
        "curves": ota_runs.gain_curve(folders["gain"], header, netlist),
        "settling": ota_runs.settling(folders["settling"], header, netlist),
        "noise": ota_runs.noise(folders["noise"], header, netlist),
        "supply": ota_runs.supply(folders["supply"], header, netlist)}
    return build(blocks, codes), blocks


def build(blocks, codes):
    """The model of each code from the block runs' figures.

    x_fixed is taken as the correction slot's load less C_D (the wiring of X and XD, the
    OTA's input); the active slot's load less that is x_active.
    """
    models = {}
    for code in codes:
        paths = []
        for name in ("A", "B"):
            ratio = blocks["ratios"][name]
            fixed = max(ratio["load_correction"] - ratio["dac"], 0.0)
            coupling = blocks["supply"][name]
            path = model.Path(
                k=ratio["k"], dac=ratio["dac"], beta=ratio["beta"][code],
                x_fixed=fixed, x_active=ratio["load_active"][code] - fixed,
                x_correction=ratio["load_correction"] - fixed,
                ota=model.Transfer(*blocks["curves"][name]),
                supply_active=(coupling["vdda_active"], coupling["vddd_active"]),
                supply_correction=(coupling["vdda_correction"], coupling["vddd_correction"]))
            active, correction = model.ktc_noise(path, ratio["c_f"], blocks["kelvin"], blocks["noise"]["ota_rms_v"])
            paths.append((path, active, correction))
        models[code] = model.Model(
            paths=tuple(path for path, _, _ in paths),
            settle_active=blocks["settling"]["active"], settle_correction=blocks["settling"]["correction"],
            noise_active=float(np.mean([one[1] for one in paths])),
            noise_correction=float(np.mean([one[2] for one in paths])))
    return models


def load(path):
    """A saved run: its block figures (codes as integers again) and what else it recorded."""
    record = json.loads(Path(path).read_text())
    for ratio in record["blocks"]["ratios"].values():
        for key in ("beta", "load_active"):
            ratio[key] = {int(code): value for code, value in ratio[key].items()}
    record["notch_error_hz"] = {int(code): value for code, value in record["notch_error_hz"].items()}
    return record


def save(path, blocks, errors, figures):
    """The block runs' parameters and the model's figures of one run, for the datasheet."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(one) for key, one in value.items()}
        if isinstance(value, (list, tuple, np.ndarray)):
            return [plain(one) for one in value]
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
              "blocks": plain(blocks), "notch_error_hz": plain(errors), "figures": plain(figures)}
    Path(path).write_text(json.dumps(record, indent=1))


def notch_errors(models):
    """Notch of each code against its design frequency, in Hz, with the gain averaged
    over the swing that a -6 dBFS tone at that notch visits."""
    errors = {}
    for code, one in models.items():
        slope = model.swing_slope(one, code)
        errors[code] = model.notch_hz(one, slope) - loop.design_frequency(code)
    return errors


def worst_spur(models, codes=SPUR_CODES):
    worst = -np.inf
    for code in codes:
        for frequency in model.spur_cases(code):
            worst = max(worst, model.spur_dbfs(models[code], code, frequency, seed=NOISE_SEED))
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    codes = SAMPLE_CODES if sample else VALID_CODES

    try:
        models, blocks = measure(folder, header, netlist, codes, kelvin)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"block run failed: {error}")
    simulator = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.process_time()

    errors = notch_errors(models)
    worst_code = max(errors, key=lambda code: abs(errors[code]))
    sndr = model.worst_sndr(models[32], seed=NOISE_SEED)
    spur = worst_spur(models)

    first = models[32].paths[0]
    # the notch row is judged on every valid code; a mismatch sample measures three
    name = "notch_codes_err_khz" if sample else "notch_err_khz"
    save(folder / "model.json", blocks, errors, {"sndr_db": sndr, name: abs(errors[worst_code]) / 1e3, "spur_dbfs": spur})
    print(f"sndr_db = {sndr:.2f}")
    print(f"{name} = {abs(errors[worst_code]) / 1e3:.3f}")
    print(f"notch_worst_code = {worst_code}")
    print(f"notch_code55_khz = {errors[55] / 1e3:.3f}")
    # three decimals, so that a spur a few thousandths of a dB past the limit is not rounded onto it
    print(f"spur_dbfs = {spur:.3f}")
    for line in ota_runs.node_lines(blocks["supply"]["nodes"]):
        print(line)
    print(f"gain_db_zero = {float(first.ota.gain_db(0.0)):.2f}")
    print(f"settle_active_ppm = {models[32].settle_active * 1e6:.1f}")
    print(f"noise_active_uv = {models[32].noise_active * 1e6:.1f}")
    print(f"blocks_cpu_s = {simulator.ru_utime + simulator.ru_stime:.0f}")
    print(f"model_cpu_s = {time.process_time() - start:.0f}")


if __name__ == "__main__":
    main()
