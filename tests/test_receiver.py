import shutil
import subprocess

import pytest

from enkapo import receiver

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def square_deck(watch, stop, delays):
    """Two square waves at 1.2 V, with periods of 2 and 5 us, and the run_until control."""
    lines = ["run_until test"]
    for name, period, delay in zip(("fast", "slow"), (2e-6, 5e-6), delays):
        lines.append(f"V{name} {name} 0 pulse(0 1.2 {delay:g} 1n 1n {period / 2:g} {period:g})")
        lines.append(f"R{name} {name} 0 1k")
    lines += [f".tran 1n {stop:g} 0 20n", ".control", "set num_threads=1",
              *receiver.run_until(watch, stop), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Error" not in log, log
    return receiver.simulated(log)


# RUN UNTIL WHOLE PERIODS

@needs_ngspice
def test_run_ends_after_the_slower_signals_second_edge(tmp_path):
    # slow rises at 1.5, 6.5 and 11.5 us and falls at 4, 9 and 14 us, so from 2 us its second
    # edge of one direction is the fall at 9 us, and the run ends at the check after it
    watch = [("v(fast)", 2e-6), ("v(slow)", 2e-6)]
    end = run_deck(tmp_path, square_deck(watch, 30e-6, (0.2e-6, 1.5e-6)))
    assert 9e-6 < end <= 9e-6 + receiver.CHECK + 0.1e-6


@needs_ngspice
def test_run_ends_on_the_faster_signal_alone(tmp_path):
    # fast rises at 2.2 and 4.2 us and falls at 1.2 and 3.2 us after 1 us, so the falls make
    # the first whole period
    end = run_deck(tmp_path, square_deck([("v(fast)", 1e-6)], 30e-6, (0.2e-6, 1.5e-6)))
    assert 3.2e-6 < end <= 3.2e-6 + receiver.CHECK + 0.1e-6


@needs_ngspice
def test_run_without_whole_periods_ends_at_stop(tmp_path):
    end = run_deck(tmp_path, square_deck([("v(slow)", 2e-6)], 7e-6, (0.2e-6, 1.5e-6)))
    assert end == pytest.approx(7e-6, rel=1e-3)


@needs_ngspice
def test_run_without_watch_ends_at_stop(tmp_path):
    assert run_deck(tmp_path, square_deck([], 3e-6, (0.2e-6, 1.5e-6))) == pytest.approx(3e-6)


# END OF THE TRANSIENT

def test_simulated_takes_the_last_end_line():
    assert receiver.simulated("t_end = 1e-06\nmore\nt_end = 1.15e-05\n") == pytest.approx(1.15e-5)


def test_simulated_without_an_end_line_fails():
    with pytest.raises(receiver.BenchError):
        receiver.simulated("Transient timepoints = 100\n")


def test_simulated_with_a_garbled_end_line_fails():
    with pytest.raises(ValueError):
        receiver.simulated("t_end = nan-ish\n")


# SOLVER FALLBACK

def test_a_stop_in_the_first_nanosecond_is_a_start_failure():
    log = "doAnalyses: TRAN:  Timestep too small; time = 1e-13, timestep = 2.5e-22: trouble\n"
    assert receiver.stopped_at_start(log)


def test_a_later_stop_is_no_start_failure():
    log = "doAnalyses: TRAN:  Timestep too small; time = 4.74454e-06, timestep = 2.5e-22: x\n"
    assert not receiver.stopped_at_start(log)
    assert not receiver.stopped_at_start("Transient timepoints = 100\n")



# STEP-CAP FALLBACK

STOPPED = ("doAnalyses: TRAN:  Timestep too small; time = 3.99e-06, timestep = 6.25e-22\n"
           "Total analysis time (seconds) = 12.5\n")
FINISHED = "Total analysis time (seconds) = 40\nt_end = 1.2e-05\n"


def fake_simulator(monkeypatch, logs):
    decks = []

    def simulate(text, folder, name):
        decks.append((name, text))
        return logs[len(decks) - 1]

    monkeypatch.setattr(receiver, "simulate", simulate)
    return decks


def lifted_deck():
    return f".option klu rshunt=1e12{receiver.STEP.options}\n.tran 1n 1.2e-05 0 1e-09\n"


def test_stopped_run_is_made_again_under_the_fine_cap(monkeypatch, tmp_path):
    decks = fake_simulator(monkeypatch, [STOPPED, FINISHED])
    log = receiver.run(lifted_deck(), str(tmp_path), "regulation")
    assert log == FINISHED
    assert [name for name, _ in decks] == ["regulation", "regulation_fine"]
    assert decks[1][1].splitlines()[-1] == ".tran 1n 1.2e-05 0 2e-10"


def test_fine_cap_keeps_the_power_up_start_from_zero(monkeypatch, tmp_path):
    decks = fake_simulator(monkeypatch, [STOPPED, FINISHED])
    receiver.run(lifted_deck().replace("1e-09\n", "1e-09 uic\n"), str(tmp_path), "power_up")
    assert decks[1][1].splitlines()[-1] == ".tran 1n 1.2e-05 0 2e-10 uic"


def test_power_up_deck_starts_from_zero():
    text = receiver.deck("header.spice", "cells.spice", {"code": 15}, 1e-05, [], [],
                         control=[], power_up=True)
    assert receiver.tran_line(text).split()[-1] == "uic"
    text = receiver.deck("header.spice", "cells.spice", {"code": 15}, 1e-05, [], [], control=[])
    assert receiver.tran_line(text).split()[-1] != "uic"


def test_note_of_a_stop_does_not_quote_the_simulator(monkeypatch, tmp_path, capsys):
    fake_simulator(monkeypatch, [STOPPED, FINISHED])
    receiver.run(lifted_deck(), str(tmp_path), "regulation")
    out = capsys.readouterr().out
    assert "Timestep too small" not in out
    assert "stopped at 3.99e-06 s" in out and "after 12.5 CPU s" in out


def test_second_stop_fails(monkeypatch, tmp_path):
    decks = fake_simulator(monkeypatch, [STOPPED, STOPPED, FINISHED])
    with pytest.raises(receiver.BenchError, match="Timestep too small"):
        receiver.run(lifted_deck(), str(tmp_path), "regulation")
    assert len(decks) == 2


def test_clean_run_is_made_once(monkeypatch, tmp_path):
    decks = fake_simulator(monkeypatch, [FINISHED, FINISHED])
    receiver.run(lifted_deck(), str(tmp_path), "regulation")
    assert len(decks) == 1


# POWER-UP DECK

def power_up_deck(**options):
    return receiver.deck("header.spice", "cells.spice", {"code": 15, "t_field": 2e-6}, 4e-6,
                         ["v(vdc1)"], [], **options)


def elements(text):
    return [line.split()[0].lower() for line in text.splitlines()
            if line.strip() and line[0] not in "*.+"]


def test_power_up_deck_leaves_out_every_replaced_element():
    names = elements(power_up_deck(power_up=True))
    for name in receiver.POWER_UP_SWAPS:
        assert name not in names
    assert "lrx" in names and "vload1" in names and "itx_kick" in names


def test_power_up_deck_includes_the_supply_after_the_bench():
    text = power_up_deck(power_up=True)
    include = text.index("benches/include/power_up.sp")
    assert include > text.index("Vload1")
    assert ".include" in text[text.rindex("\n", 0, include):include]


def test_other_decks_include_the_bench_files_unchanged():
    text = power_up_deck()
    assert "power_up.sp" not in text
    for name in ("coil", "rung_up", "receiver"):
        assert f"benches/include/{name}.sp" in text


def test_power_up_deck_fails_when_an_element_is_missing(monkeypatch):
    monkeypatch.setattr(receiver, "POWER_UP_SWAPS", receiver.POWER_UP_SWAPS + ["vmissing"])
    with pytest.raises(receiver.BenchError, match="vmissing"):
        power_up_deck(power_up=True)
