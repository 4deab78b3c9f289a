import math

import numpy as np
import pytest

from ellipse_tally import model
from ellipse_tally.modulator import Coefficients, run

K = Coefficients()
FS = model.FULL_SCALE


def test_ideal_errors_give_the_ideal_modulator():
    inputs = np.array([-0.81, -0.2, 0.0, 0.33, 0.63])
    result = model.half(inputs, 64, K)
    for row, u in enumerate(inputs):
        assert np.array_equal(result.bits[row], run(u, 64, K).bits)
    assert model.gain(256, K) == pytest.approx(1, abs=1e-12)


def test_analog_result_has_no_quantisation_error():
    inputs = np.array([-0.7, 0.1234, 0.5]) * FS
    assert np.allclose(model.chopped(inputs, 64, K).analog, inputs, atol=1e-12)


def test_offset_is_kept_unchopped_and_removed_chopped():
    errors = model.Errors(opamp_offset=1.2e-3, injection=-0.2e-3)
    assert model.unchopped_analog(0.0, 256, K, errors)[0] == pytest.approx(1.0e-3, rel=1e-9)
    assert abs(model.chopped(0.0, 256, K, errors).analog[0]) < 1e-12


def test_chop_asymmetry_survives_chopping_with_its_sign():
    errors = model.Errors(opamp_offset=1e-3, chop_asymmetry=3e-6)
    assert model.chopped(0.0, 256, K, errors).analog[0] == pytest.approx(3e-6, rel=1e-6)
    assert errors.offset(1) == pytest.approx(1e-3 - 6e-6)


def test_gain_before_trim():
    assert model.gain(256, K, model.Errors(gain=1e-3)) == pytest.approx(1.001, abs=1e-9)
    assert model.gain(256, K, model.Errors(gain=-4e-4)) == pytest.approx(0.9996, abs=1e-9)


def test_trim_codes_scale_the_dac():
    step = 0.00052
    errors = model.Errors(trim_weights=model.nominal_weights(step))
    assert model.dac_charge(16, errors.trim_weights) == pytest.approx(1)
    # the residue is added back with the design's Vr, so a scaled DAC leaves a trace of quantisation
    assert model.gain(256, K, errors, code=0) == pytest.approx(1 / (1 + 16 * step), abs=1e-6)
    assert model.gain(256, K, errors, code=31) == pytest.approx(1 / (1 - 15 * step), abs=1e-6)
    with pytest.raises(model.ParameterError):
        model.dac_charge(32, errors.trim_weights)
    with pytest.raises(model.ParameterError):
        model.half(0.1, 64, K, model.Errors(), code=3)


def test_finite_gain_step_follows_charge_conservation():
    gain, load = 1000.0, 1 + K.c1
    swing = model.Swing.linear(gain)
    assert model.integrate(np.array([0.0]), 0.1, swing, load)[0] == pytest.approx(0.1 / (1 + load / gain), rel=1e-9)
    leaked = model.integrate(np.array([0.4]), 0.0, swing, load)[0]
    assert leaked == pytest.approx(0.4 * (1 + 1 / gain) / (1 + load / gain), rel=1e-9)


def test_swing_sign_follows_the_output_either_way():
    rising = model.Swing((-1.0, 0.0, 1.0), (-1e-4, 0.0, 1e-4))
    falling = model.Swing((-1.0, 0.0, 1.0), (1e-4, 0.0, -1e-4))
    for swing in (rising, falling):
        assert swing(np.array(0.5)) == pytest.approx(5e-5)
        assert swing(np.array(-2.0)) == pytest.approx(-2e-4)
        assert swing.gain == pytest.approx(1e4)


def test_comparator_offset_moves_decisions_not_the_analog_result():
    inputs = np.array([0.3, -0.45]) * FS
    plain = model.half(inputs, 64, K)
    shifted = model.half(inputs, 64, K, model.Errors(comparator_offset=0.05))
    assert not np.array_equal(plain.bits, shifted.bits)
    assert np.allclose(model.analog(plain, K), model.analog(shifted, K), atol=1e-12)


def test_reference_drop_vanishes_at_the_gain_input_and_grows_towards_zero():
    errors = model.Errors(reference_impedance=50.0)
    at = errors.gain_input
    assert model.unchopped_analog(at, 256, K, errors)[0] == pytest.approx(at, abs=1e-12)
    u = 0.1
    drop = model.reference_drop(u, K, errors) - model.reference_drop(at, K, errors)
    assert drop == pytest.approx(2 * 50 * 1e6 * 1e-12 * 0.45 * ((at / 0.9) ** 2 - (u / 0.9) ** 2))
    # the DAC's reference is low by drop, so the result reads high by drop u / Vr
    error = model.unchopped_analog(u, 256, K, errors)[0] - u
    assert error == pytest.approx(drop * u / K.vref, rel=0.02)


def test_garbled_parameters_fail():
    with pytest.raises(model.ParameterError):
        model.Errors(gain=math.nan)
    with pytest.raises(model.ParameterError):
        model.Errors(trim_weights=(1e-4, 2e-4, 4e-4))
    with pytest.raises(model.ParameterError):
        model.Errors(int1=5000.0)
    with pytest.raises(model.ParameterError):
        model.Swing((0.0, -1.0, 1.0), (0.0, 0.0, 0.0))
    with pytest.raises(model.ParameterError):
        model.Swing((-1.0, 0.0, 1.0), (0.0, math.inf, 0.0))
    with pytest.raises(model.ParameterError):
        model.NoiseSources(temperature=300, sampling_capacitor=-1e-12, int1_white=1e-8, int1_flicker=0,
                           int1_unity=1e7, int1_beta=0.6)


def chopped_white_gain(count):
    """Sum of the squared taps of a chopped pair, by hand."""
    full = count * (count - 1) / 2
    return 2 * sum((count - 1 - n) ** 2 for n in range(count)) / (2 * full) ** 2


def test_ktc_noise_of_a_chopped_result():
    sources = model.NoiseSources(temperature=300, sampling_capacitor=1e-12, int1_white=0, int1_flicker=0,
                                 int1_unity=1e7, int1_beta=0.6)
    expected = math.sqrt(4 * model.BOLTZMANN * 300 / 1e-12 * chopped_white_gain(256))
    assert model.noise(sources, 256, K)["ktc"] == pytest.approx(expected, rel=1e-9)
    assert 6e-6 < expected < 7e-6


def test_opamp_white_noise_uses_the_closed_loop_bandwidth():
    sources = model.NoiseSources(temperature=300, sampling_capacitor=1e-12, int1_white=10e-9, int1_flicker=0,
                                 int1_unity=20e6, int1_beta=0.5, int1_parasitic=0.1)
    expected = 10e-9 * 1.1 * math.sqrt(math.pi / 2 * 0.5 * 20e6 * chopped_white_gain(256))
    assert model.noise(sources, 256, K)["int1_white"] == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_is_chopped_and_scales_with_its_coefficient():
    taps = model.chopped_weights(64)
    one = model.flicker_variance(1e-12, taps, 1e6)
    assert model.flicker_variance(2e-12, taps, 1e6) == pytest.approx(2 * one, rel=1e-9)
    assert one > 0
    with pytest.raises(model.ParameterError):
        model.flicker_variance(1e-12, np.ones(10), 1e6)


def test_inl_of_the_ideal_loop_and_of_a_cubic_reference_drop():
    lsb14, lsb15, _, _ = model.inl(256, K, points=301)
    assert lsb15 == pytest.approx(2 * lsb14)
    assert 0.5 < lsb14 < 1.6
    # a drop D0 (1 - x^2) of the reference bends the result by -D0 x^3; against the line through
    # x = +-0.9 the largest deviation is D0 (0.81 - 0.27) sqrt(0.27)
    errors = model.Errors(reference_impedance=5e3)
    d0 = 5e3 * 1e6 * 1e-12 * K.vref
    expected = d0 * 0.54 * math.sqrt(0.27) / model.LSB14
    assert model.inl(256, K, errors, points=601)[0] == pytest.approx(expected, abs=1.6)
