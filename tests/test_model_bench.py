import json

import numpy as np
import pytest

from vouch_notch import loop, model, model_bench


def plan_blocks(codes=(0, 32, 55), gain=1e9, wiring=0.0):
    """Block figures of the plan's ratios, as the block runs report them."""
    k = loop.K
    path = {"c_f": 2.05e-12, "k": k, "dac": k,
            "beta": {code: loop.beta(code) for code in codes},
            "load_active": {code: k + loop.beta(code) + wiring for code in codes},
            "load_correction": k + wiring}
    vout = np.linspace(-0.64, 0.64, 65)
    supply = {"vdda_active": 0.0, "vdda_correction": 0.0, "vddd_active": 0.0, "vddd_correction": 0.0}
    return {"kelvin": 300.15, "ratios": {"A": dict(path), "B": dict(path)},
            "curves": {"A": (vout, vout / gain), "B": (vout, vout / gain)},
            "settling": {"active": 0.0, "correction": 0.0, "tau_ns": 10.0},
            "noise": {"ota_rms_v": 0.0}, "supply": {"A": dict(supply), "B": dict(supply)}}


def test_plan_ratios_give_the_design_notch():
    models = model_bench.build(plan_blocks(), (0, 32, 55))
    for code, one in models.items():
        assert model.notch_hz(one) == pytest.approx(loop.design_frequency(code), abs=0.5)


def test_wiring_on_x_counts_in_both_slots():
    # 0.3 C_F on X in both slots: x_fixed takes it, so the active slot's own load stays C_in + C_beta
    one = model_bench.build(plan_blocks(wiring=0.3), (55,))[55].paths[0]
    assert one.x_fixed == pytest.approx(0.3)
    assert one.x_active == pytest.approx(loop.K + loop.beta(55))
    assert one.x_correction == pytest.approx(loop.K)


def test_lower_gain_moves_the_notch_further():
    errors = {}
    for gain in (10 ** (69 / 20), 10 ** (78 / 20)):
        models = model_bench.build(plan_blocks(gain=gain), (55,))
        errors[gain] = model_bench.notch_errors(models)[55]
    low, high = sorted(errors)
    assert errors[low] > 2.5 * errors[high] > 0


def test_kelvin_and_capacitor_set_the_noise():
    cold = plan_blocks()
    hot = plan_blocks()
    hot["kelvin"] = 2 * cold["kelvin"]
    quiet = model_bench.build(cold, (32,))[32].noise_active
    loud = model_bench.build(hot, (32,))[32].noise_active
    assert loud == pytest.approx(np.sqrt(2) * quiet)


def test_saved_run_loads_back(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    blocks = plan_blocks()
    errors = model_bench.notch_errors(model_bench.build(blocks, (0, 32, 55)))
    model_bench.save(tmp_path / "model.json", blocks, errors, {"sndr_db": 71.0})
    record = model_bench.load(tmp_path / "model.json")
    assert record["corner"] == "tt"
    assert record["notch_error_hz"] == pytest.approx(errors)
    again = model_bench.build(record["blocks"], (55,))[55]
    assert model.notch_hz(again) == pytest.approx(model.notch_hz(model_bench.build(blocks, (55,))[55]))


def test_saved_run_without_its_codes_fails(tmp_path):
    (tmp_path / "model.json").write_text(json.dumps({"blocks": {"ratios": {"A": {"beta": {}}}}}))
    with pytest.raises(KeyError):
        model_bench.load(tmp_path / "model.json")
