import json

import pytest

from intime7.validate.bench import ci_stages, counts_report, runs_by_kind, runs_per_value, table_kind


def point(folder, name, stages, active=("reference", "capture")):
    folder.mkdir(parents=True, exist_ok=True)
    probes = [{"stage": stage, "offset": 0.0, "captured": True, "delay": 50.0} for stage in stages]
    other = [{"stage": stage, "offset": 0.0, "captured": True, "delay": 50.0} for stage in active]
    (folder / name).write_text(json.dumps({"settled": {"probes": probes}, "active": {"probes": other}}))


@pytest.mark.parametrize("order", [1, -1])
def test_median_and_worst_in_both_orders(tmp_path, order):
    counts = [(2, 6, 3), (2, 12, 9), (2, 8, 5)][::order]
    for k, (reference, capture, pushout) in enumerate(counts):
        point(tmp_path / "D_setup_rise", f"0_{k}.json", ["reference"] * reference + ["capture"] * capture + ["pushout"] * pushout)
    figures = runs_per_value(tmp_path, "settled")
    assert figures["capture"] == {"median": 10, "worst": 14, "points": 3}
    assert figures["pushout"] == {"median": 5, "worst": 9, "points": 3}
    assert figures["both"] == {"median": 15, "worst": 23, "points": 3}
    assert runs_per_value(tmp_path, "active")["both"] == {"median": 2, "worst": 2, "points": 3}
    assert runs_per_value(tmp_path)["both"] == {"median": 17, "worst": 25, "points": 3}


def test_no_results_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no constraint results"):
        runs_per_value(tmp_path)


def test_garbled_result_fails(tmp_path):
    (tmp_path / "D_hold_fall").mkdir()
    (tmp_path / "D_hold_fall" / "0_0.json").write_text("{\"settled\": {\"probes\": [")
    with pytest.raises(ValueError):
        runs_per_value(tmp_path)


def test_result_without_the_named_start_fails(tmp_path):
    (tmp_path / "D_hold_fall").mkdir()
    (tmp_path / "D_hold_fall" / "0_0.json").write_text("{\"settled\": {\"probes\": []}}")
    with pytest.raises(KeyError):
        runs_per_value(tmp_path, "active")


def test_stage_times_are_listed_or_missing(tmp_path):
    assert ci_stages(tmp_path / "absent")[0].startswith("no CI stage times")
    (tmp_path / "stages.txt").write_text("sample: 1200 s, 3195 ngspice runs\n")
    assert ci_stages(tmp_path / "stages.txt") == ["  sample: 1200 s, 3195 ngspice runs"]


def test_pulse_widths_are_not_counted_as_constraint_values(tmp_path):
    point(tmp_path / "D_setup_rise", "0_0.json", ["reference"] + ["capture"] * 9 + ["pushout"] * 4)
    point(tmp_path / "CLK_pulse_high_D1", "0_0.json", ["reference"] + ["capture"] * 30)
    assert runs_per_value(tmp_path, "settled")["both"] == {"median": 14, "worst": 14, "points": 1}


@pytest.mark.parametrize("name, kind", [("D_setup_rise_SE0_SI1", "D setup"), ("SE_hold_fall_D1_SI0", "SE hold"),
                                        ("CLK_pulse_high_D1_SE0_SI0", "CLK pulse_high"), ("CLK_pulse_low_D0", "CLK pulse_low"),
                                        ("RESETN_pulse_CLK1_D0", "RESETN pulse"), ("RESETN_recovery_rise", "RESETN recovery")])
def test_table_kind_names_the_pin_and_kind(name, kind):
    assert table_kind(name) == kind


@pytest.mark.parametrize("order", [1, -1])
def test_runs_by_kind_in_both_orders(tmp_path, order):
    counts = [12, 30, 17][::order]
    for k, count in enumerate(counts):
        point(tmp_path / "SE_setup_fall_D1_SI0", f"0_{k}.json", ["reference"] + ["capture"] * (count - 1), active=["capture"] * 3)
    point(tmp_path / "CLK_pulse_low_D1_SE0_SI0", "0_0.json", ["reference"] * 2 + ["capture"] * 7)
    point(tmp_path / "delay", "0_0.json", ["capture"] * 50)
    settled = runs_by_kind(tmp_path, "settled")
    assert settled == {"CLK pulse_low": {"median": 9, "worst": 9, "points": 1},
                       "SE setup": {"median": 17, "worst": 30, "points": 3}}
    assert runs_by_kind(tmp_path)["SE setup"] == {"median": 20, "worst": 33, "points": 3}
    report = counts_report(tmp_path)
    assert "  SE setup           median 17, worst 30, over 3 values" in report.splitlines()
    assert report.count("ngspice runs per value") == 3


def test_runs_by_kind_without_results_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no constraint or pulse-width results"):
        runs_by_kind(tmp_path)
    (tmp_path / "D_hold_fall").mkdir()
    (tmp_path / "D_hold_fall" / "0_0.json").write_text("{\"settled\": {\"probes\": [")
    with pytest.raises(ValueError):
        runs_by_kind(tmp_path)


def test_third_start_is_counted_where_a_table_holds_it(tmp_path):
    point(tmp_path / "D_setup_rise", "0_0.json", ["reference"] + ["capture"] * 11)
    folder = tmp_path / "RESETN_recovery_rise"
    point(folder, "0_0.json", ["reference"] + ["capture"] * 15)
    data = json.loads((folder / "0_0.json").read_text())
    data["reset"] = {"probes": [{"stage": "capture", "offset": 0.0, "captured": True, "delay": 50.0}] * 19}
    (folder / "0_0.json").write_text(json.dumps(data))
    assert runs_by_kind(tmp_path, "reset") == {"RESETN recovery": {"median": 19, "worst": 19, "points": 1}}
    assert runs_by_kind(tmp_path)["RESETN recovery"]["median"] == 16 + 2 + 19
    report = counts_report(tmp_path)
    assert report.count("ngspice runs per value") == 4 and "ngspice runs per value, reset, reference runs included:" in report
