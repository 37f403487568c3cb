import numpy as np
import pytest

from pukeko import compose, linearity

STAGES = 64


def ideal_run(lsb=20e-12, fast_delay=80e-12, fin=1.0e-9, sin=1.3e-9, skew0=0.0):
    """A chain whose slow element is lsb longer than its fast element; skew0 is S_0 - F_0 beyond the inputs."""
    stages = np.arange(STAGES + 1)
    fast = fin + fast_delay * (stages + 1)
    slow = sin + skew0 + (fast_delay + lsb) * (stages + 1) - lsb
    return compose.chain_run(fin, sin, fast, slow)


def test_stage_lsbs_and_tap_skews():
    run = ideal_run()
    assert np.allclose(compose.stage_lsbs(run), 20e-12)
    skews = compose.tap_skews(run)
    assert skews[0] == pytest.approx(0.3e-9)
    assert skews[10] == pytest.approx(0.3e-9 + 10 * 20e-12)


def test_shift_follows_each_input():
    run = ideal_run()
    base = compose.tap_skews(run)
    # fin 30 ps later lowers every skew by 30 ps, sin 30 ps later raises it
    assert np.allclose(compose.tap_skews(run, run.fin + 30e-12, run.sin) - base, -30e-12)
    assert np.allclose(compose.tap_skews(run, run.fin, run.sin + 30e-12) - base, 30e-12)


def test_transitions_and_code_of_an_ideal_chain():
    # Inputs together and S_0 = F_0: latch k turns at fin - sin = k LSB, less its offset.
    run = ideal_run(fin=1e-9, sin=1e-9)
    offsets = np.zeros(STAGES)
    offsets[4] = 5e-12
    levels = compose.transitions(run, offsets)
    assert levels[0] == pytest.approx(20e-12)
    assert levels[4] == pytest.approx(100e-12 - 5e-12)
    assert compose.code(levels, 1e-9 + 50e-12, 1e-9) == 2
    assert compose.code(levels, 1e-9 + 96e-12, 1e-9) == 5
    assert compose.code(levels, 1e-9 - 50e-12, 1e-9) == 0
    assert compose.code(levels, 1e-9 + 2e-9, 1e-9) == 64
    # the composed levels agree with linearity's code for the same skew
    assert linearity.code_of(levels * 1e12, 60.0) == compose.code(levels, 1e-9 + 60e-12, 1e-9)


def test_code_rises_with_a_late_fast_input():
    run = ideal_run(fin=1e-9, sin=1e-9)
    levels = compose.transitions(run, np.zeros(STAGES))
    codes = [compose.code(levels, 1e-9 + skew * 1e-12, 1e-9) for skew in (-10, 30, 70, 110)]
    assert codes == sorted(codes) and codes[0] < codes[-1]


def test_crossing_and_window():
    skews = np.linspace(-100e-12, 540e-12, STAGES + 1)  # 10 ps a stage, zero at stage 10
    assert compose.crossing_stage(skews) == 11
    assert compose.window(11).tolist() == [9, 10, 11, 12, 13, 14]
    assert compose.window(1).tolist() == [1, 2, 3, 4]
    assert compose.window(64).tolist() == [62, 63, 64]
    assert compose.crossing_stage(np.full(STAGES + 1, -1e-12)) == STAGES + 1


def test_skew_error_takes_the_largest_in_both_orders():
    measured = np.zeros(STAGES + 1)
    predicted = np.zeros(STAGES + 1)
    predicted[10], predicted[12] = 3e-12, -5e-12
    assert compose.skew_error(predicted, measured, [10, 11, 12]) == pytest.approx(5e-12)
    assert compose.skew_error(measured, predicted, [10, 11, 12]) == pytest.approx(5e-12)
    assert compose.skew_error(predicted, measured, [10, 11]) == pytest.approx(3e-12)
    with pytest.raises(ValueError, match="non-empty"):
        compose.skew_error(predicted, measured, [])


def test_bad_chain_runs_fail():
    run = ideal_run()
    with pytest.raises(ValueError, match="65 stage times"):
        compose.chain_run(run.fin, run.sin, run.fast[:64], run.slow)
    with pytest.raises(ValueError, match="do not rise"):
        compose.chain_run(run.fin, run.sin, run.fast[::-1], run.slow)
    with pytest.raises(ValueError, match="before its input"):
        compose.chain_run(run.fast[3], run.sin, run.fast, run.slow)
    with pytest.raises(ValueError, match="NaN"):
        compose.chain_run(run.fin, run.sin, np.full(65, np.nan), run.slow)
    with pytest.raises(ValueError, match="done rose before"):
        compose.chain_run(run.fin, run.sin, run.fast, run.slow, run.slow[-1] - 1e-12)
    with pytest.raises(ValueError, match="64 decision offsets"):
        compose.transitions(run, np.zeros(63))
