import sys

import numpy as np

from . import demod, loop, rtl, selftest

SETTLE = 8  # slots after DONE
CORRELATED = selftest.LEAD + selftest.RECORD  # test slots whose bits the correlator may read
DONE_SLOT = CORRELATED + 3  # DOUT lags the bits by two slots, the result by one more


# EXPECTED OUTPUTS
def expected_outputs(test, code_in, douta, doutb, windows):
    """What vn_logic shows in each slot after reset, from the model and the slot rules.

    Slot 0 starts at the edge that releases the reset. TEST reaches the logic through
    two flops, the accumulator adds the step of the slot's code at each edge, CHOP
    carries the MSB of the slot's phase, and the correlator clears whenever TEST is
    seen low.
    """
    test = np.asarray(test)
    count = len(test)
    code = np.array([loop.clamp_code(value) for value in code_in])

    bits = (loop.lfsr_dither(count) > 0).astype(int)
    dith_a = np.zeros(count, dtype=int)
    dith_b = np.zeros(count, dtype=int)
    for slot in range(count):
        dith_a[slot] = 1 - bits[slot] if slot % 2 == 0 else dith_a[slot - 1]
        dith_b[slot] = 1 - bits[slot] if slot % 2 == 1 else (dith_b[slot - 1] if slot else 0)

    stream = (demod.interleave(douta, doutb) + 1) // 2
    dout = np.concatenate(([0, doutb[0]], stream[:count - 2]))

    testing = np.concatenate(([0, 0], test[:-2]))
    phase = np.zeros(count, dtype=np.int64)
    for slot in range(1, count):
        if testing[slot - 1]:
            phase[slot] = (phase[slot - 1] + selftest.phase_step(code[slot - 1])) % 2**selftest.PHASE_BITS

    done = np.zeros(count, dtype=int)
    passed = np.zeros(count, dtype=int)
    mag = np.zeros(count, dtype=int)
    slot = 0
    while slot < count:
        if not testing[slot]:
            slot += 1
            continue
        start = slot
        while slot < count and testing[slot]:
            slot += 1
        finish = start + DONE_SLOT
        if finish > slot:
            continue
        if len(set(code[start:finish])) != 1:
            raise ValueError(f"the code changes during the test that starts in slot {start}")
        y = 2 * dout[start + 2:start + 2 + CORRELATED] - 1
        in_phase, quadrature = selftest.correlate(y, phase[start:start + CORRELATED])
        value = selftest.magnitude(in_phase, quadrature)
        low, high = windows[code[start]]
        # Cleared at the edge after TEST is seen low
        hold = slice(finish, min(slot + 1, count))
        done[hold] = 1
        mag[hold] = value
        passed[hold] = int(low <= value <= high)
    window = np.array([windows.get(value, (rtl.UNCHECKED, rtl.UNCHECKED)) for value in code])
    return {
        "code": code, "dith_a": dith_a, "dith_b": dith_b, "dout": dout, "chop": selftest.chop(phase),
        "phase": phase, "done": done, "pass": passed, "mag": mag, "low": window[:, 0], "high": window[:, 1],
    }


# SCENARIOS
def selftest_from_reset(code, gain_a=0.0, windows=None):
    """TEST high through reset: the model's own self-test run, bit for bit."""
    model = selftest.run(code, gain_a=gain_a, prior_slots=0)
    count = selftest.SYNC_SLOTS + DONE_SLOT + SETTLE
    douta, doutb = rtl.path_levels(model.bits[:count - 1])
    inputs = {"test": np.ones(count, dtype=int), "code_in": np.full(count, code), "douta": douta, "doutb": doutb}
    expected = expected_outputs(inputs["test"], inputs["code_in"], douta, doutb, windows)
    agree(expected, model, code)
    return inputs, expected, model.magnitude


def agree(expected, model, code):
    if expected["mag"].max() != model.magnitude or not expected["done"].any():
        raise AssertionError(f"code {code}: the slot rules give MAG {expected['mag'].max()}, the model {model.magnitude}")


def selftest_later(code, start, windows):
    """TEST rises in slot start after a tone and falls once DONE has risen."""
    model = selftest.run(code, prior_slots=start)
    count = start + selftest.SYNC_SLOTS + DONE_SLOT + SETTLE
    douta, doutb = rtl.path_levels(model.bits[:count - 1])
    test = (np.arange(count) >= start).astype(int)
    test[count - SETTLE // 2:] = 0
    inputs = {"test": test, "code_in": np.full(count, code), "douta": douta, "doutb": doutb}
    expected = expected_outputs(test, inputs["code_in"], douta, doutb, windows)
    agree(expected, model, code)
    return inputs, expected, model.magnitude


def normal(count, seed):
    """TEST low, every code in turn, random path levels."""
    generator = np.random.default_rng(seed)
    douta, doutb = generator.integers(0, 2, (2, count))
    inputs = {"test": np.zeros(count, dtype=int), "code_in": np.arange(count) % 64, "douta": douta, "doutb": doutb}
    return inputs, expected_outputs(inputs["test"], inputs["code_in"], douta, doutb, {})


def steps(seed):
    """TEST high with the code changed every third slot: the accumulator's step for every code."""
    generator = np.random.default_rng(seed)
    order = generator.permutation(64)
    code_in = np.concatenate((np.zeros(3, dtype=int), np.repeat(order, 3)))
    count = len(code_in)
    zeros = np.zeros(count, dtype=int)
    inputs = {"test": np.ones(count, dtype=int), "code_in": code_in, "douta": zeros, "doutb": zeros}
    expected = expected_outputs(inputs["test"], code_in, zeros, zeros, {})
    for name in ("done", "pass", "mag"):
        del expected[name]
    return inputs, expected


def main():
    folder = rtl.build_folder()
    windows = {}
    for code in (0, 20, 32, 55):
        windows[code] = selftest.window(selftest.sweep(code))

    scenarios = {
        "normal": normal(700, seed=3),
        "steps": steps(seed=5),
    }
    summary = []
    for code in (0, 32, 61):
        inputs, expected, value = selftest_from_reset(code, windows=windows)
        scenarios[f"selftest_code{code}"] = (inputs, expected)
        summary.append(f"code {code}: MAG {value}, window {windows[loop.clamp_code(code)]}, PASS {expected['pass'][-1]}")
    inputs, expected, value = selftest_from_reset(32, gain_a=-1.0, windows=windows)
    if expected["pass"][-1]:
        raise AssertionError(f"a dead input on path A gives MAG {value}, inside the window {windows[32]}")
    scenarios["dead_input_a"] = (inputs, expected)
    summary.append(f"code 32, path A's input dead: MAG {value}, PASS 0")
    inputs, expected, value = selftest_later(20, 151, windows)
    scenarios["selftest_late"] = (inputs, expected)
    summary.append(f"code 20 from slot 151: MAG {value}, window {windows[20]}")

    failures = 0
    checks = 0
    for name, (inputs, expected) in scenarios.items():
        result = rtl.play(inputs, expected, folder, name)
        checks += sum(int(np.sum(np.asarray(values) != rtl.UNCHECKED)) for values in expected.values())
        failures += result.failures
        print(f"{name}: {len(inputs['test'])} slots, {result.failures} failed")
        for line in result.log.splitlines():
            if line.startswith("slot "):
                print(f"  {line}")
    for line in summary:
        print(line)

    unknown, reset_checks, _ = rtl.reset_run(folder)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_checks = {reset_checks}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (rtl.SimulationError, AssertionError, ValueError) as error:
        sys.exit(f"logic bench: {error}")
