import math

import numpy as np
import pytest

from enkapo import measure

PERIOD = 1e-6


def regulation_trace(duty=0.3, periods=6, points=6000):
    """A rail that ramps slowly while its comparator toggles with a known period."""
    time = np.linspace(0, (periods - 0.1) * PERIOD, points)
    phase = (time / PERIOD) % 1.0
    reg = np.where(phase < duty, 1.2, 0.0)
    rail = 3.0 + 0.01 * time / PERIOD
    return time, rail, reg


def test_crossings_find_each_direction():
    time, _, reg = regulation_trace()
    rising = measure.crossings(time, reg, 0.6, rising=True)
    falling = measure.crossings(time, reg, 0.6, rising=False)
    assert np.allclose(np.diff(rising), PERIOD, rtol=1e-2)
    assert np.allclose(falling[1:4] - rising[:3], 0.3 * PERIOD, rtol=1e-2)


def test_period_mean_matches_the_ramp():
    time, rail, reg = regulation_trace()
    edges = measure.crossings(time, reg, 0.6)
    first, last = measure.period_window(edges, 0.5 * PERIOD)
    expected = 3.0 + 0.01 * (first + last) / (2 * PERIOD)
    assert measure.period_mean(time, rail, edges, 0.5 * PERIOD) == pytest.approx(expected, abs=2e-5)


def test_period_mean_tells_rising_from_falling_edges():
    time, rail, reg = regulation_trace()
    rising = measure.crossings(time, reg, 0.6, rising=True)
    falling = measure.crossings(time, reg, 0.6, rising=False)
    on_rising = measure.period_mean(time, rail, rising, 0.5 * PERIOD)
    on_falling = measure.period_mean(time, rail, falling, 0.5 * PERIOD)
    assert on_falling - on_rising == pytest.approx(0.003, abs=2e-4)


def test_integral_is_not_off_by_two():
    time = np.linspace(0, 1, 101)
    assert measure.integral(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0, rel=1e-9)


def test_ripple_is_peak_to_peak():
    time = np.linspace(0, 1e-6, 1001)
    signal = 1.2 + 0.02 * np.sin(2 * math.pi * 5e6 * time)
    assert measure.ripple(time, signal, 0, 1e-6) == pytest.approx(0.04, rel=1e-3)


@pytest.mark.parametrize("step_size", [0.005, -0.005])
def test_shift_keeps_its_sign(step_size):
    time = np.linspace(0, 10 * PERIOD, 10001)
    reg = np.where((time / PERIOD) % 1.0 < 0.5, 1.2, 0.0)
    rail = 1.2 + np.where(time > 5 * PERIOD, step_size, 0.0)
    edges = measure.crossings(time, reg, 0.6)
    moved = measure.shift(time, rail, edges, 5 * PERIOD, 0.2 * PERIOD)
    assert moved == pytest.approx(step_size, abs=1e-5)


def test_too_few_edges_fail():
    time, rail, reg = regulation_trace(periods=6)
    edges = measure.crossings(time, reg, 0.6)
    with pytest.raises(measure.MeasureError, match="at least 2"):
        measure.period_mean(time, rail, edges, 5.5 * PERIOD)


def test_sequence_edges_take_the_first_whole_period():
    time = np.linspace(0, 10, 10001)
    # a falls at 1 and 6, rises at 3.5 and 8.5: the falling pair closes first
    reg = np.where(((time > 1) & (time < 3.5)) | ((time > 6) & (time < 8.5)), 0.0, 1.2)
    edges = measure.sequence_edges(time, reg, 0.6, 0.5)
    assert edges == pytest.approx([1, 6], abs=2e-3)
    edges = measure.sequence_edges(time, reg, 0.6, 2.0)
    assert edges == pytest.approx([3.5, 8.5], abs=2e-3)


def test_sequence_edges_need_a_whole_period():
    time = np.linspace(0, 10, 10001)
    reg = np.where(time > 5, 1.2, 0.0)
    with pytest.raises(measure.MeasureError, match="no whole regulation period"):
        measure.sequence_edges(time, reg, 0.6, 0.0)


def write_table(path, time, columns):
    rows = []
    for index, t in enumerate(time):
        fields = []
        for column in columns:
            fields += [f"{t:.9e}", f"{column[index]:.9e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def test_command_prints_means(tmp_path, capsys):
    time, rail, reg = regulation_trace()
    table = tmp_path / "rails.txt"
    write_table(table, time, [rail, rail - 1.8, reg, reg])
    assert measure.main([str(table), "--start", str(0.5 * PERIOD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vdc1_mean_v"]) - float(printed["vdc2_mean_v"]) == pytest.approx(1.8, abs=1e-6)


def test_missing_table_fails(tmp_path, capsys):
    assert measure.main([str(tmp_path / "absent.txt"), "--start", "0"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    table = tmp_path / "rails.txt"
    table.write_text("0 3.0 0 1.2 0 0 0 0\n1e-9 3.0 1e-9 1.2 1e-9 nan? 1e-9 0\n")
    assert measure.main([str(table), "--start", "0"]) == 1
    assert "rails.txt:2" in capsys.readouterr().err


def test_short_row_fails(tmp_path):
    table = tmp_path / "rails.txt"
    table.write_text("0 3.0 0 1.2\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_table(table, measure.RAIL_VECTORS)


def test_rail_without_edges_is_left_out(tmp_path, capsys):
    time, rail, reg = regulation_trace()
    table = tmp_path / "rails.txt"
    write_table(table, time, [rail, rail - 1.8, np.full_like(reg, 1.2), reg])
    assert measure.main([str(table), "--start", str(0.5 * PERIOD)]) == 0
    captured = capsys.readouterr()
    assert "vdc1_mean_v" not in captured.out
    assert "vdc2_mean_v" in captured.out
    assert "vdc1: no whole regulation period" in captured.err


def test_no_rail_measured_fails(tmp_path):
    time, rail, reg = regulation_trace()
    table = tmp_path / "rails.txt"
    flat = np.full_like(reg, 1.2)
    write_table(table, time, [rail, rail - 1.8, flat, flat])
    assert measure.main([str(table), "--start", str(0.5 * PERIOD)]) == 1


def test_switch_charge_splits_forward_and_reverse():
    # a 10 ns window falling linearly from 20 mA to -5 mA, then an open switch
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 10e-9, 20e-3 - 2.5e-3 * time * 1e9, 30e-3)
    closed = time < 10e-9
    forward, reverse = measure.switch_charge(time, current, closed, 0, 20e-9)
    # forward triangle 20 mA over 8 ns, reverse triangle 5 mA over 2 ns
    assert forward == pytest.approx(80e-12, rel=1e-2)
    assert reverse == pytest.approx(5e-12, rel=2e-2)


def test_switch_charge_takes_the_sign_of_the_current():
    time = np.linspace(0, 10e-9, 1001)
    closed = np.ones_like(time, dtype=bool)
    forward, reverse = measure.switch_charge(time, -np.full_like(time, 1e-3), closed, 0, 10e-9)
    assert forward == 0
    assert reverse == pytest.approx(10e-12, rel=1e-6)


def test_switch_charge_rejects_a_short_state():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.switch_charge(time, np.zeros(11), np.ones(10, dtype=bool), 0, 1e-9)


RUSAGE_LOG = """\
Total iterations = 130000
Transient iterations = 120000
Transient timepoints = 50000
Total analysis time (seconds) = 90.0
"""


def test_run_cost_per_simulated_microsecond():
    cost = measure.run_cost(RUSAGE_LOG, 10e-6)
    assert cost["cpu_s_per_us"] == pytest.approx(9.0)
    assert cost["timepoints_per_us"] == pytest.approx(5000)
    assert cost["iterations_per_point"] == pytest.approx(2.4)


def test_run_cost_without_rusage_fails():
    with pytest.raises(measure.MeasureError, match="Total analysis time"):
        measure.run_cost(RUSAGE_LOG.replace("Total analysis", "Analysis"), 10e-6)


def test_run_cost_garbled_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.run_cost(RUSAGE_LOG.replace("= 90.0", "= ninety"), 10e-6)


def test_run_cost_needs_a_simulated_time():
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.run_cost(RUSAGE_LOG, 0.0)


# MEANS ON EITHER EDGE DIRECTION

def test_either_mean_takes_the_direction_that_holds_a_whole_period():
    # reg rises at 1, 2 ... us and falls 0.3 us later; in 1.1 to 2.4 us only the falls at 1.3
    # and 2.3 us make a whole period, and the ramp's mean over it is its value at 1.8 us
    time, rail, reg = regulation_trace()
    mean = measure.either_mean(time, rail, reg, 0.6, 1.1 * PERIOD, 2.4 * PERIOD)
    assert mean == pytest.approx(3.0 + 0.01 * 1.8, abs=2e-5)


def test_either_mean_prefers_the_longer_span_in_both_orders():
    time, rail, reg = regulation_trace()
    # rises at 1, 2, 3 and falls at 1.3, 2.3: the rises span 2 periods
    mean = measure.either_mean(time, rail, reg, 0.6, 0.9 * PERIOD, 3.1 * PERIOD)
    assert mean == pytest.approx(3.0 + 0.01 * 2.0, abs=2e-5)
    # rises at 1, 2 and falls at 0.3, 1.3, 2.3: the falls span 2 periods
    mean = measure.either_mean(time, rail, reg, 0.6, 0.2 * PERIOD, 2.4 * PERIOD)
    assert mean == pytest.approx(3.0 + 0.01 * 1.3, abs=2e-5)


def test_either_mean_without_a_whole_period_fails():
    time, rail, reg = regulation_trace()
    with pytest.raises(measure.MeasureError):
        measure.either_mean(time, rail, reg, 0.6, 1.1 * PERIOD, 1.9 * PERIOD)
