import pytest

from enkapo import trim


def monitor_sweep(unit_current):
    """IMON of a die whose untrimmed current is unit_current, scaled as the trim scales it."""
    return {code: unit_current * (0.70 + 0.02 * code) for code in trim.CODES}


def sweep_text(readings):
    return "\n".join(f"imon {code} {-value:.6e}" for code, value in readings.items())


def test_known_code_is_picked():
    readings = monitor_sweep(1e-6 / 1.10)
    assert trim.pick_code(readings) == 20


def test_unequal_dies_in_both_orders():
    slow = monitor_sweep(1e-6 / 1.20)
    fast = monitor_sweep(1e-6 / 0.80)
    assert trim.pick_code(slow) == 25
    assert trim.pick_code(fast) == 5
    assert trim.pick_code(dict(reversed(list(slow.items())))) == 25
    assert trim.pick_code(dict(reversed(list(fast.items())))) == 5


def test_worst_output_in_both_orders():
    currents = {name: target for name, target in trim.TARGETS.items()}
    currents["ib_adp"] *= 1.03
    currents["ib_tmr"] *= 0.96
    assert trim.worst_error_pct(currents) == (pytest.approx(4.0), "ib_tmr")
    currents["ib_adp"] = trim.TARGETS["ib_adp"] * 0.96
    currents["ib_tmr"] = trim.TARGETS["ib_tmr"] * 1.03
    assert trim.worst_error_pct(currents) == (pytest.approx(4.0), "ib_adp")


def test_sweep_text_round_trip():
    readings = monitor_sweep(1e-6)
    parsed = trim.parse_readings(sweep_text(readings), "imon")
    assert parsed[7] == pytest.approx(-readings[7])


def test_garbled_reading_fails():
    text = sweep_text(monitor_sweep(1e-6)).replace("imon 12 ", "imon 12 x")
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.parse_readings(text, "imon")


def test_missing_code_fails():
    readings = monitor_sweep(1e-6)
    del readings[31]
    with pytest.raises(trim.TrimError, match="31"):
        trim.parse_readings(sweep_text(readings), "imon")


def test_repeated_code_fails():
    text = sweep_text(monitor_sweep(1e-6)) + "\nimon 3 -1e-6"
    with pytest.raises(trim.TrimError, match="twice"):
        trim.parse_readings(text, "imon")


def test_dead_monitor_fails():
    readings = monitor_sweep(1e-6)
    readings[4] = 0.0
    with pytest.raises(trim.TrimError, match="not positive"):
        trim.pick_code(readings)
