from pathlib import Path

import numpy as np
import pytest

from ellipse_tally.decimate import BitstreamError, chopped, coi2, estimate, read_bits

CASES = Path(__file__).parent / "cases"
VREF = 0.9


def bits(name):
    return read_bits(CASES / f"{name}.txt")


def test_all_ones_is_plus_full_scale():
    assert coi2(bits("ones_64")) == 2016
    assert estimate(bits("ones_64"), VREF) == pytest.approx(0.9, abs=1e-12)


def test_all_minus_ones_is_minus_full_scale():
    assert coi2(bits("minus_ones_64")) == -2016
    assert estimate(bits("minus_ones_64"), VREF) == pytest.approx(-0.9, abs=1e-12)


def test_alternating_weights_run_from_n_minus_one_down():
    # a reversed weight order gives -32, a missing halving of N(N-1) gives half the value
    assert coi2(bits("alternating_64")) == 32
    assert estimate(bits("alternating_64"), VREF) == pytest.approx(0.9 * 32 / 2016, abs=1e-12)


def test_ideal_modulator_streams_give_their_inputs():
    assert coi2(bits("ideal_p0300_osr256")) == 10880
    assert estimate(bits("ideal_p0300_osr256"), VREF) == pytest.approx(0.3, abs=1e-12)
    assert coi2(bits("ideal_m0450_osr64")) == -1008
    assert estimate(bits("ideal_m0450_osr64"), VREF) == pytest.approx(-0.45, abs=1e-12)


def test_osr_512_full_scale_and_weights():
    # N (N - 1) / 2 = 130816; a sum over N (N - 1) or a reversed weight order misses by 2 or in sign
    assert coi2(bits("ones_512")) == 130816
    assert estimate(bits("ones_512"), VREF) == pytest.approx(0.9, abs=1e-12)
    assert estimate(-bits("ones_512"), VREF) == pytest.approx(-0.9, abs=1e-12)
    assert coi2(bits("alternating_512")) == 256
    assert estimate(bits("alternating_512"), VREF) == pytest.approx(0.9 * 256 / 130816, abs=1e-15)


def test_ideal_modulator_stream_at_osr_512():
    stream = bits("ideal_m0630_osr512")
    assert stream.size == 512
    assert coi2(stream) == -91572
    # the quantisation error of one half at OSR 512 is a few uV
    assert estimate(stream, VREF) == pytest.approx(-0.63, abs=10e-6)
    assert chopped(stream, -stream, VREF) == pytest.approx(0.9 * -91572 / 130816, abs=1e-15)


def test_chopped_result_takes_the_swapped_half_away():
    plain, swapped = bits("ideal_p0300_osr256"), -bits("ideal_p0300_osr256")
    assert chopped(plain, swapped, VREF) == pytest.approx(0.3, abs=1e-12)
    assert chopped(swapped, plain, VREF) == pytest.approx(-0.3, abs=1e-12)
    offset_plain, offset_swapped = bits("ones_64"), bits("alternating_64")
    assert chopped(offset_plain, offset_swapped, VREF) == pytest.approx((0.9 - 0.9 * 32 / 2016) / 2, abs=1e-12)
    assert chopped(offset_swapped, offset_plain, VREF) == pytest.approx(-(0.9 - 0.9 * 32 / 2016) / 2, abs=1e-12)


def test_halves_of_unequal_length_fail():
    with pytest.raises(BitstreamError):
        chopped(bits("ones_64"), bits("ideal_p0300_osr256"), VREF)
    with pytest.raises(BitstreamError):
        chopped(bits("ones_512"), bits("ones_512")[:-1], VREF)


@pytest.mark.parametrize("name", ["garbled_64", "garbled_512"])
def test_garbled_stream_fails(name):
    with pytest.raises(BitstreamError):
        bits(name)


def test_missing_stream_fails():
    with pytest.raises(FileNotFoundError):
        bits("no_such_stream")


@pytest.mark.parametrize("stream", [[], [1], [1, 0, -1], [1, 2], np.array([[1, -1], [1, -1]])])
def test_malformed_decisions_fail(stream):
    with pytest.raises(BitstreamError):
        coi2(stream)
