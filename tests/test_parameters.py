import numpy as np
import pytest

from ellipse_tally import model, parameters


def test_int2_sweep_gives_its_swing_without_the_offset_and_the_offset_apart():
    output = np.linspace(-0.4, 0.4, 65)
    error = 2e-4 + output / 3000
    found = parameters.from_int2_gain({"v2": output, "e2": error})
    assert found["int2_offset"] == pytest.approx(2e-4)
    assert found["int2"](np.array(0.0)) == pytest.approx(0, abs=1e-15)
    assert found["int2"].gain == pytest.approx(3000, rel=1e-6)
    with pytest.raises(RuntimeError):
        parameters.from_int2_gain({"v2": output})


def test_int2_offset_bench_figure_in_volts():
    assert parameters.from_int2_offset({"e_zero_uv": -410.0}) == {"int2_offset": pytest.approx(-410e-6)}
    with pytest.raises(RuntimeError):
        parameters.from_int2_offset({})
    errors = parameters.errors(1e-12, int2=parameters.from_int2_offset({"e_zero_uv": 300.0}))
    assert isinstance(errors, model.Errors) and errors.int2_offset == pytest.approx(3e-4)


def test_errors_survive_a_round_trip(tmp_path):
    grid = (-0.5, 0.0, 0.5)
    errors = model.Errors(gain=1e-4, int1=model.Swing(grid, (-1e-4, 0.0, 2e-4)), int2_offset=3e-4,
                          trim_weights=model.nominal_weights(5e-4))
    path = tmp_path / "errors.json"
    parameters.save_errors(path, errors)
    assert parameters.load_errors(path) == errors


def test_garbled_errors_fail(tmp_path):
    path = tmp_path / "errors.json"
    with pytest.raises(RuntimeError):
        parameters.load_errors(path)
    path.write_text('{"gain": 1e-4, "colour": 3}')
    with pytest.raises(RuntimeError):
        parameters.load_errors(path)
    path.write_text('{"int1": 5000}')
    with pytest.raises(RuntimeError):
        parameters.load_errors(path)
    path.write_text('{"gain": "high"}')
    with pytest.raises(model.ParameterError):
        parameters.load_errors(path)
