import json

import pytest

from intime7.validate.bench import ci_stages, runs_per_value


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
