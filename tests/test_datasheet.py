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
