import numpy as np
import pytest

from enkapo import receiver, zx_exit

STEP = 0.1e-9


def trace(entry, leave, pol_stop=None, pol_high_in_zx=False, stop=4.5e-6):
    """Controller outputs around one stay in 0X, pol at the carrier rate outside it."""
    time = np.arange(0, stop, STEP)
    arm_fw = np.where((time > entry) & (time < leave), 1.2, 0.0)
    set_fw = np.zeros_like(time)
    phase = (time / zx_exit.PERIOD + 0.25) % 1.0
    pol = np.where(phase < 0.5, 1.2, 0.0)
    pol[(time > entry) & (time < leave)] = 1.2 if pol_high_in_zx else 0.0
    if pol_stop is not None:
        pol[time > pol_stop] = 0.0
    reg1 = np.where(time > leave - 1e-9, 1.2, 0.0)
    reg2 = np.zeros_like(time)
    names = dict(arm_fw=arm_fw, set_fw=set_fw, pol=pol, reg1=reg1, reg2=reg2)
    return time, names


def test_a_switching_pol_misses_no_period():
    time, vectors = trace(1.9e-6, 2.9e-6)
    figures = zx_exit.exit_figures(time, vectors)
    assert figures["zx_exit_us"] == pytest.approx(2.9, abs=1e-3)
    assert figures["pol_missing_periods"] == 0


def test_a_pol_held_high_through_0x_counts_the_exit_as_its_edge():
    time, vectors = trace(1.9e-6, 2.9e-6 + 0.3 * zx_exit.PERIOD, pol_high_in_zx=True)
    assert zx_exit.exit_figures(time, vectors)["pol_missing_periods"] == 0


def test_a_pol_that_stops_misses_the_rest_of_the_window():
    time, vectors = trace(1.9e-6, 2.9e-6, pol_stop=2.9e-6 + 4 * zx_exit.PERIOD)
    assert zx_exit.exit_figures(time, vectors)["pol_missing_periods"] == 6


def test_a_run_that_never_leaves_0x_fails():
    time, vectors = trace(1.9e-6, 5e-6)
    with pytest.raises(receiver.BenchError, match="never left"):
        zx_exit.exit_figures(time, vectors)


def test_a_run_without_0x_fails():
    time, vectors = trace(5e-6, 6e-6)
    with pytest.raises(receiver.BenchError, match="never entered"):
        zx_exit.exit_figures(time, vectors)
