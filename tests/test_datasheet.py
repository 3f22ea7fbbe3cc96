import pytest

from doc import datasheet


def test_point_with_conditions_and_sample():
    point = datasheet.point_of("fast_hot vac_oc=3.6 load=1 temp=-20 sample 3")
    assert point["corner"] == "fast_hot" and point["sample"] == 3
    assert point["conditions"] == {"vac_oc": 3.6, "load": 1.0, "temp": -20.0}
    assert datasheet.point_of("typical") == {"corner": "typical", "conditions": {}, "sample": 0}


@pytest.mark.parametrize("where", ["", "vac_oc=3.6 typical", "typical vac_oc", "typical load=x",
                                   "typical sample two"])
def test_garbled_point_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.point_of(where)


def test_log_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# step control: 0.2 ns\nefficiency_pct = 50.5\ntank_power_uw = 1141.68\n")
    assert datasheet.log_figures(str(log), "a log") == {"efficiency_pct": 50.5,
                                                        "tank_power_uw": 1141.68}
    log.write_text("tank_power_uw = many\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_figures(str(log), "a log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_figures(str(tmp_path / "missing.log"), "a log")


ROW = {"name": "vdc1_mean", "configuration": "enkapo", "min": 2.88, "max": 3.12, "unit": "V"}


def no_source(spec):
    return None


def test_row_without_figure_is_not_run_unless_pending_gives_it_missed():
    key = "enkapo:spec:vdc1_mean"
    line, = datasheet.results([ROW], [no_source], {key: "not judged here; see the long runs"})
    assert line[5] == "not run" and line[7] == "pending: not judged here"
    line, = datasheet.results([ROW], [no_source],
                              {key: "missed: VDC1 stays below its band; not judged here"})
    assert line[5] == "missed" and line[7] == "missed: VDC1 stays below its band"


def test_row_with_figure_keeps_its_own_status_when_pending_gives_it_missed():
    def source(spec):
        return "a run", [{"where": "typical", "value": 3.0, "netlist": "schematic"}]
    line, = datasheet.results([ROW], [source], {"enkapo:spec:vdc1_mean": "missed: elsewhere"})
    assert line[5] == "met" and line[7] == "missed: elsewhere"
