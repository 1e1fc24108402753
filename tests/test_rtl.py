from pathlib import Path

import numpy as np
import pytest

from vouch_notch import demod, loop, rtl

CASES = Path(__file__).parent / "cases"


# PATH LEVELS
def test_path_levels_invert_the_interleave():
    bits = 2 * np.random.default_rng(4).integers(0, 2, 301) - 1
    douta, doutb = rtl.path_levels(bits)
    assert len(douta) == 302
    assert np.array_equal(demod.interleave(douta, doutb), bits)


def test_path_levels_reject_logic_levels():
    with pytest.raises(ValueError):
        rtl.path_levels([0, 1, 1])


# GLUE
def test_rtl_interleave_equals_demod():
    douta, doutb = np.random.default_rng(8).integers(0, 2, (2, 120))
    assert np.array_equal(rtl.interleave(douta, doutb), demod.interleave(douta, doutb))


@pytest.mark.parametrize("douta, doutb", [([0, 1, 1], [0, 1]), ([0, 2, 1], [0, 1, 1])])
def test_rtl_interleave_rejects_bad_levels(douta, doutb):
    with pytest.raises(ValueError):
        rtl.interleave(douta, doutb)


def test_dither_follows_the_lfsr():
    count = 40
    dith_a, dith_b = rtl.dither_bits(count)
    bits = (loop.lfsr_dither(count) > 0).astype(int)
    even = np.arange(0, count, 2)
    odd = np.arange(1, count, 2)
    assert np.array_equal(dith_a[even], 1 - bits[even])
    assert np.array_equal(dith_a[odd], dith_a[odd - 1])
    assert np.array_equal(dith_b[odd], 1 - bits[odd])
    assert np.array_equal(dith_b[even[1:]], dith_b[even[1:] - 1])


# THE BENCH ITSELF
def test_player_counts_wrong_expectations():
    count = 16
    zeros = np.zeros(count, dtype=int)
    inputs = {"test": zeros, "code_in": np.full(count, 60), "douta": zeros, "doutb": zeros}
    assert rtl.play(inputs, {"code": np.full(count, 55)}).failures == 0
    assert rtl.play(inputs, {"code": np.full(count, 60)}).failures == count


def test_reset_run_is_clean():
    unknown, checks, _ = rtl.reset_run()
    assert unknown == 0 and checks > 10000


@pytest.mark.parametrize("log, value", [("failures = 3\n", 3), ("x\nfailures = 0\ny = 2\n", 0)])
def test_figure_read(log, value):
    assert rtl.figure(log, "failures") == value


@pytest.mark.parametrize("log", ["", "failures = 1\nfailures = 1\n", "failures = x\n", "failures_a = 2\n"])
def test_figure_missing_or_garbled(log):
    with pytest.raises(rtl.SimulationError):
        rtl.figure(log, "failures")


@pytest.mark.parametrize("name, count", [("logic_record_unknown.txt", 2), ("logic_record_short.txt", 3), ("logic_record_fields.txt", 2)])
def test_bad_record_fails(name, count):
    with pytest.raises(rtl.SimulationError):
        rtl.read_record(CASES / name, count)


def test_vectors_need_equal_lengths(tmp_path):
    with pytest.raises(ValueError):
        rtl.write_vectors(tmp_path / "v", {"test": [0, 0], "code_in": [0], "douta": [0, 0], "doutb": [0, 0]})
    with pytest.raises(ValueError):
        rtl.write_vectors(tmp_path / "v", {"test": [0], "code_in": [0], "douta": [0], "doutb": [0]}, {"pin": [0]})
