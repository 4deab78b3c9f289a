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


def test_ktc_noise_at_osr_512():
    sources = model.NoiseSources(temperature=300, sampling_capacitor=1e-12, int1_white=0, int1_flicker=0,
                                 int1_unity=1e7, int1_beta=0.6)
    # the white gain of a chopped pair is (2N - 1) / (3 N (N - 1)), 1.3034e-3 at N = 512
    assert chopped_white_gain(512) == pytest.approx(1023 / (3 * 512 * 511), rel=1e-12)
    long = model.noise(sources, 512, K)["ktc"]
    assert long == pytest.approx(math.sqrt(4 * model.BOLTZMANN * 300 / 1e-12 * 1023 / (3 * 512 * 511)), rel=1e-9)
    assert 4.6e-6 < long < 4.7e-6
    assert long / model.noise(sources, 256, K)["ktc"] == pytest.approx(math.sqrt(1023 * 255 / (511 * 2 * 511)), rel=1e-9)


def test_int2_noise_at_osr_512_is_weighted_flat():
    sources = model.NoiseSources(temperature=300, sampling_capacitor=1e-12, int1_white=0, int1_flicker=0,
                                 int1_unity=1e7, int1_beta=0.6, int2_capacitor=150e-15)
    # each half adds N samples of kT/Cs2 at 1 / (2 c1 N (N - 1) / 2) each
    gain = 2 * 512 / (2 * K.c1 * 512 * 511 / 2) ** 2
    expected = math.sqrt(4 * model.BOLTZMANN * 300 / 150e-15 * gain)
    assert model.noise(sources, 512, K)["int2"] == pytest.approx(expected, rel=1e-9)


def test_result_of_a_word_at_osr_512():
    assert model.result_of_word(512 * 511, 512, K) == pytest.approx(0.9, rel=1e-12)
    assert model.result_of_word(-512 * 511, 512, K) == pytest.approx(-0.9, rel=1e-12)
    assert model.result_of_word(1, 512, K) == pytest.approx(0.9 / 261632, rel=1e-12)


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


def test_summing_node_parasitic_is_scaled_by_the_capacitor_ratio():
    gain, parasitic, u = 1000.0, 0.5, 0.05
    errors = model.Errors(int1=model.Swing.linear(gain), int1_parasitic=parasitic)
    loop = model.Loop(K, errors)
    assert loop.load1 == pytest.approx(1 + K.c1 * (1 + parasitic))
    assert loop.hold1 == pytest.approx(1 + K.c1 * parasitic)
    result = model.half(u, 3, K, errors)
    load, hold = 1 + K.c1 * (1 + parasitic), 1 + K.c1 * parasitic
    first = K.c1 * (u - K.vref) / (1 + load / gain)
    assert result.v1[0, 1] == pytest.approx(first, rel=1e-12)
    second = (first * (1 + hold / gain) + K.c1 * (u - result.bits[0, 1] * K.vref)) / (1 + load / gain)
    assert result.v1[0, 2] == pytest.approx(second, rel=1e-12)


def test_int2_offset_refers_to_the_input_as_worked_out():
    for offset, parasitic, count in ((2e-3, 0.0, 256), (-1.5e-3, 0.3, 256), (2e-3, 0.0, 64)):
        errors = model.Errors(int2_offset=offset, int2_parasitic=parasitic)
        brute = model.unchopped_analog(0.0, count, K, errors)[0]
        expected = model.int2_offset_referred(offset, count, K, parasitic)
        assert brute == pytest.approx(expected, rel=1e-9)
        assert abs(model.chopped(0.0, count, K, errors).analog[0]) < 1e-12
    # a positive offset reads low, by about 2 o2 / (c1 (N - 1))
    assert model.int2_offset_referred(1e-3, 256, K) == pytest.approx(-2e-3 / (K.c1 * 255), rel=0.03)


def test_int2_offset_with_a_finite_gain_is_close_to_the_formula():
    errors = model.Errors(int2=model.Swing.linear(3000.0), int2_offset=1e-3)
    brute = model.unchopped_analog(0.0, 256, K, errors)[0] - model.unchopped_analog(
        0.0, 256, K, model.Errors(int2=model.Swing.linear(3000.0)))[0]
    assert brute == pytest.approx(model.int2_offset_referred(1e-3, 256, K), rel=0.02)


def test_int2_offset_moves_its_output_after_reset():
    loop = model.Loop(K, model.Errors(int2_offset=1e-3, int2_parasitic=0.2))
    _, v2 = loop.start(2)
    assert np.allclose(v2, -(1 + K.c2 * 0.2) * 1e-3)


def test_swing_shift_and_sense():
    swing = model.Swing.linear(1e4).shifted(2e-4)
    assert swing(np.array(0.0)) == pytest.approx(2e-4)
    assert swing(np.array(1.0)) == pytest.approx(3e-4)
    flat = model.IDEAL_SWING.shifted(1e-4)
    assert flat.sense == 1 and not flat.flat and model.IDEAL_SWING.flat
    assert flat(np.array([-0.5, 0.5])) == pytest.approx([1e-4, 1e-4])
    falling = model.Swing((-1.0, 0.0, 1.0), (1e-4, 0.0, -1e-4))
    assert falling.sense == -1


def test_three_level_quantiser():
    assert list(model.quantise(np.array([-0.3, -0.2, -0.1, 0.0, 0.19, 0.2]), 0.2)) == [-1, 0, 0, 0, 0, 1]
    inputs = np.array([-0.8, -0.05, 0.0, 0.3, 0.79]) * FS
    result = model.half(inputs, 64, K, threshold=0.2)
    assert np.any(result.bits == 0)
    assert set(np.unique(result.bits)) <= {-1, 0, 1}
    # the DAC's zero level is exact, so the decimation with the residue still gives the input back
    assert np.allclose(model.chopped(inputs, 64, K, threshold=0.2).analog, inputs, atol=1e-12)
    with pytest.raises(model.ParameterError):
        model.half(0.1, 64, K, threshold=-0.1)


def test_three_level_thresholds_set_apart():
    assert list(model.quantise(np.array([-0.11, -0.1, 0.29, 0.3]), (-0.1, 0.3))) == [-1, 0, 0, 1]
    for wrong in ((0.3, -0.1), (0.1, 0.1), (-0.1, np.nan), (-0.1, 0.1, 0.2)):
        with pytest.raises(model.ParameterError):
            model.thresholds(wrong)
    inputs = np.array([-0.6, 0.02, 0.7]) * FS
    assert np.allclose(model.chopped(inputs, 64, K, threshold=(-0.15, 0.25)).analog, inputs, atol=1e-12)


def nonlinear_errors():
    grid = np.linspace(-0.8, 0.8, 33)
    int2_grid = np.linspace(-0.4, 0.4, 65)
    return model.Errors(int1=model.Swing(tuple(grid), tuple(grid / 1e4 + 3e-4 * grid ** 3)),
                        int2=model.Swing(tuple(int2_grid), tuple(int2_grid / 3e3 + 1e-3 * int2_grid ** 3)),
                        reference_impedance=50.0, comparator_offset=1e-3, gain=2e-4, opamp_offset=1e-3,
                        chop_asymmetry=20e-6, int2_offset=0.5e-3)


@pytest.mark.parametrize("errors, threshold", [(model.Errors(), None), (nonlinear_errors(), None),
                                               (model.Errors(), 0.25), (nonlinear_errors(), (-0.2, 0.15))])
def test_every_step_of_the_staircase_is_the_model_run_directly(errors, threshold):
    count = 64
    edges, words, halves = model.chopped_staircase(count, K, errors, threshold=threshold)
    assert edges[0] == pytest.approx(-0.9 * FS) and edges[-1] == pytest.approx(0.9 * FS)
    assert np.all(np.diff(edges) > 0)
    middle = (edges[:-1] + edges[1:]) / 2
    pick = np.random.default_rng(2).choice(words.size, 3000, replace=False)
    assert np.array_equal(model.chopped(middle[pick], count, K, errors, threshold=threshold).sum, words[pick])
    # the first and last steps are the results at the ends of the span
    ends = model.chopped(np.array([-0.9, 0.9]) * FS, count, K, errors, threshold=threshold).sum
    assert (words[0], words[-1]) == tuple(ends)
    assert all(half.fallbacks == 0 for half in halves)


def test_the_staircase_finds_edges_that_a_fine_grid_only_approaches():
    count = 64
    edges, words, _ = model.chopped_staircase(count, K)
    values = model.result_of_word(words, count, K)
    line = lambda u: values[0] + (values[-1] - values[0]) * (u - edges[0]) / (edges[-1] - edges[0])
    deviation = np.maximum(np.abs(values - line(edges[:-1])), np.abs(values - line(edges[1:])))
    worst = int(np.argmax(deviation))
    near = np.linspace(edges[worst] - 2e-6, edges[worst + 1] + 2e-6, 4001)
    sampled = np.max(np.abs(model.chopped(near, count, K).result - line(near)))
    assert sampled <= deviation[worst] + 1e-15
    assert sampled == pytest.approx(deviation[worst], abs=2 * (near[1] - near[0]))
    coarse = np.linspace(-0.9, 0.9, 1801) * FS
    assert np.max(np.abs(model.chopped(coarse, count, K).result - line(coarse))) < deviation[worst]


def test_staircase_swings_bound_the_states_of_a_grid():
    count = 64
    _, _, (plain, _) = model.chopped_staircase(count, K)
    # a grid reads the swing low, since the largest states sit on narrow steps
    coarse = np.abs(model.half(np.linspace(-0.9, 0.9, 721) * FS, count, K).v1).max()
    fine = model.half(np.linspace(-0.9, 0.9, 20001) * FS, count, K)
    assert coarse < np.abs(fine.v1).max() <= plain.swing1 + 1e-12
    assert np.abs(fine.v1).max() == pytest.approx(plain.swing1, rel=0.015)
    assert np.abs(fine.v2).max() <= plain.swing2 + 1e-12


def test_late_dac_charge_acts_on_the_first_order_sum():
    # with a share e of each decision's charge one cycle late, the analog result of a half is
    # u + Vr e (N - 1 + sum d - d[N-1]) / (N (N - 1) / 2), the last decision's late share falling
    # after the half
    k = Coefficients()
    u = np.array([0.63, -0.2])
    late = model.chopped(u, 64, k, model.Errors(dac_echo=-0.00085))
    sums = (late.plain.bits[:, :-1].sum(axis=1) - late.swapped.bits[:, :-1].sum(axis=1))
    expected = u + k.vref * -0.00085 * sums / (64 * 63)
    assert late.analog == pytest.approx(expected, abs=1e-12)
    # about 2 e / (N - 1) of gain: -0.0027% at OSR 64, and a quarter of that at OSR 256
    assert (late.analog[0] / u[0] - 1) == pytest.approx(2 * -0.00085 / 63, rel=0.05)
