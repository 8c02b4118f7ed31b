import argparse
import shutil
from pathlib import Path

import pytest

from intime7 import cells, cli
from intime7 import library as writer
from intime7.conventions import Conventions
from intime7.measure import asynchronous, characterise
from intime7.measure.search import PointResult, SearchError
from intime7.tables import Table, Template, Vector
from intime7.validate import unseen
from intime7.validate.unseen import Point, UnseenError
from intime7.views.liberty import write_library

CASES = Path(__file__).parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
SLEWS = [5, 10, 20, 40, 80, 160, 320]

# bilinear surfaces, so the table's interpolation equals the surface at every point
SURFACES = {
    ("setup_rising", "rise_constraint"): (10.0, 0.05, 0.02, 0.0001),
    ("setup_rising", "fall_constraint"): (12.0, 0.04, 0.03, 0.0002),
    ("hold_rising", "rise_constraint"): (-4.0, 0.01, -0.02, 0.0001),
    ("hold_rising", "fall_constraint"): (-3.0, -0.01, 0.01, -0.0001),
    ("recovery_rising", "rise_constraint"): (8.0, 0.02, 0.01, 0.0001),
    ("recovery_rising", "fall_constraint"): (9.0, 0.03, 0.01, 0.0001),
}


# made-up inputs

def conventions(corner="tt"):
    thresholds = {}
    for edge in ["rise", "fall"]:
        thresholds[f"input_threshold_pct_{edge}"] = 50
        thresholds[f"output_threshold_pct_{edge}"] = 50
        thresholds[f"slew_lower_threshold_pct_{edge}"] = 10
        thresholds[f"slew_upper_threshold_pct_{edge}"] = 90
    thresholds["slew_derate_from_library"] = 1
    return Conventions(
        corner=corner,
        library_path="platforms/asap7/lib/NLDM/header.lib",
        library_name="header_tt",
        nom_process=1,
        nom_voltage=0.7,
        nom_temperature=25,
        operating_conditions="PVT_0P7V_25C",
        units={
            "time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1pW",
            "pulling_resistance_unit": "1kohm", "capacitive_load_unit": (1, "ff"),
        },
        thresholds=thresholds,
        voltage_map={"VDD": 0.7, "VSS": 0},
        templates={
            "constraint_template_7x7": Template("constraint_template_7x7", ["constrained_pin_transition", "related_pin_transition"], [SLEWS, SLEWS]),
            "mpw_constraint_template_7x7": Template("mpw_constraint_template_7x7", ["constrained_pin_transition"], [SLEWS]),
        },
        default_max_transition=320,
        attributes={"delay_model": "table_lookup"},
    )


def surface(timing_type, constraint, shift=0.0, index=SLEWS):
    a, b, c, d = SURFACES[timing_type, constraint]
    return Table(list(index), list(index), [[a + shift + b * x + c * y + d * x * y for y in index] for x in index])


# pulse widths are linear in each interval of the clock's transition: 160 and 320 ps hold 80 and 120 ps here
def widths(base, index=SLEWS):
    return Vector(list(index), [base + 0.25 * x for x in index])


def pulses(data_values=(1, 0), index=SLEWS):
    groups = []
    for value in data_values:
        when, sdf_cond = ("D", "D") if value else ("!D", "~D")
        groups.append({"related_pin": "CLK", "timing_type": "min_pulse_width", "when": when, "sdf_cond": sdf_cond,
                       "template": "mpw_constraint_template_7x7",
                       "tables": {"rise_constraint": widths(40.0 - value, index), "fall_constraint": widths(30.0 - value, index)}})
    return groups


def flop(kinds=("setup", "hold"), shifts=None, index=SLEWS, widths_of=()):
    shifts = shifts or {}
    timing = []
    for kind in kinds:
        timing_type = f"{kind}_rising"
        tables = {constraint: surface(timing_type, constraint, shifts.get((timing_type, constraint), 0.0), index)
                  for constraint in ("rise_constraint", "fall_constraint")}
        timing.append({"related_pin": "CLK", "timing_type": timing_type, "template": "constraint_template_7x7", "tables": tables})
    return {
        "name": DFF, "area": 0.2916,
        "sequential": {"group": "ff", "variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"},
        "pg_pins": {"VDD": "primary_power", "VSS": "primary_ground"},
        "pins": [
            {"name": "CLK", "direction": "input", "clock": True, "capacitance": 0.5, "timing": pulses(widths_of, index)},
            {"name": "D", "direction": "input", "capacitance": 0.6, "timing": timing},
            {"name": "QN", "direction": "output", "function": "IQN"},
        ],
    }


def library(folder, cell=None, corner="tt"):
    path = Path(folder) / "liberty" / corner / f"{DFF}.lib"
    write_library(path, conventions(corner), [cell or flop()], "intime7 characterise --cell DFFHQNx1 --corner tt")
    return path


def point(error, table="D_setup_rise", constrained=7.5, related=30.0, interpolated=10.0):
    return Point(DFF, "tt", table, "setup_rising", "rise_constraint", "pushout", constrained, related,
                 interpolated + error, interpolated, 15)


def run(arguments, capsys):
    code = cli.main(arguments)
    lines = capsys.readouterr().out.splitlines()
    return code, lines


# point list

def test_four_points_off_grid_on_the_full_table():
    table = surface("setup_rising", "rise_constraint")
    points = unseen.unseen_points(table)
    assert len(points) == 4
    for constrained, related in points:
        assert SLEWS[0] < constrained < SLEWS[-1] and SLEWS[0] < related < SLEWS[-1]
        assert constrained not in SLEWS and related not in SLEWS


def test_one_point_in_the_last_interval_of_both_axes():
    points = unseen.unseen_points(surface("setup_rising", "rise_constraint"))
    last = [(c, r) for c, r in points if SLEWS[-2] < c < SLEWS[-1] and SLEWS[-2] < r < SLEWS[-1]]
    assert last == [(226.0, 260.0)]


def test_one_point_in_the_first_interval_of_both_axes():
    points = unseen.unseen_points(surface("setup_rising", "rise_constraint"))
    first = [(c, r) for c, r in points if SLEWS[0] < c < SLEWS[1] and SLEWS[0] < r < SLEWS[1]]
    assert first == [(7.5, 7.5)]


def test_smaller_table_keeps_only_points_inside():
    assert unseen.unseen_points(surface("setup_rising", "rise_constraint", index=SLEWS[:4])) == [(7.5, 7.5), (7.5, 30.0)]
    assert unseen.unseen_points(surface("setup_rising", "rise_constraint", index=SLEWS[:6])) == [(7.5, 7.5), (7.5, 30.0), (56.0, 113.0)]


def test_table_with_no_point_inside_is_an_error():
    with pytest.raises(UnseenError, match="no unseen point"):
        unseen.unseen_points(surface("setup_rising", "rise_constraint", index=[5, 7]))


def test_point_on_the_grid_is_an_error():
    table = Table([5, 56, 320], [5, 30, 320], [[0, 0, 0], [0, 0, 0], [0, 0, 0]])
    with pytest.raises(UnseenError, match="on the table's grid"):
        unseen.unseen_points(table)


# judgement

def test_error_is_direct_minus_interpolated():
    assert point(-1.5).error == pytest.approx(-1.5)
    assert point(0.75, interpolated=-3.0).direct == pytest.approx(-2.25)


def test_bound_is_inclusive():
    assert unseen.within(point(2.0))
    assert not unseen.within(point(2.01))
    assert unseen.within(point(-2.0))
    assert not unseen.within(point(-2.01))


def test_worst_of_unequal_errors_in_both_orders():
    small, large = point(0.4, constrained=7.5), point(1.6, constrained=56.0)
    assert unseen.worst([small, large]) is large
    assert unseen.worst([large, small]) is large


def test_worst_takes_the_magnitude_of_negative_errors():
    positive, negative = point(1.2, constrained=7.5), point(-1.9, constrained=56.0)
    assert unseen.worst([positive, negative]) is negative
    assert unseen.worst([negative, positive]) is negative
    low, lower = point(-0.3, constrained=7.5), point(-2.5, constrained=56.0)
    assert unseen.worst([low, lower]) is lower
    assert unseen.worst([lower, low]) is lower


def test_summary_passes_at_the_bound_and_fails_past_it():
    text, passed = unseen.summary([point(0.5), point(2.0, constrained=56.0)], [], "unseen points", "points")
    assert passed
    assert text == "unseen points: worst error 2.000 ps at D_setup_rise (56, 30) ps over 2 points, bound 2 ps: PASS"
    text, passed = unseen.summary([point(-2.01), point(0.5, constrained=56.0)], [], "unseen points", "points")
    assert not passed
    assert text.endswith("bound 2 ps: FAIL")
    assert "worst error -2.010 ps at D_setup_rise (7.5, 30) ps" in text


def test_summary_fails_with_an_error_or_no_point():
    text, passed = unseen.summary([point(0.1)], ["D_hold_rise (7.5, 30) ps: search failed"], "unseen points", "points")
    assert not passed and text.endswith("1 errors, bound 2 ps: FAIL")
    text, passed = unseen.summary([], [], "unseen points", "points")
    assert not passed and text.endswith("FAIL")
    with pytest.raises(UnseenError):
        unseen.worst([])


def test_direct_value_follows_the_criterion(tmp_path):
    views = unseen.constraint_views(library(tmp_path), DFF, "tt")
    view = views["D_setup_rise"]
    settled = PointResult(capture=9.0, pushout=13.0, reference_delay=30.0, far_offset=500.0, p=0.1)
    active = PointResult(capture=9.5, pushout=12.0, reference_delay=31.0, far_offset=500.0, p=0.1)
    for result in ({"settled": settled, "active": active}, {"settled": active, "active": settled}):
        pushout = unseen.judged_point(view, 56.0, 113.0, result, 17, "pushout")
        capture = unseen.judged_point(view, 56.0, 113.0, result, 17, "capture")
        assert pushout.direct == 13.0 and capture.direct == 9.5
    assert pushout.interpolated == pytest.approx(15.6928, abs=1e-9)
    assert pushout.error == pytest.approx(13.0 - 15.6928, abs=1e-9)
    assert (pushout.table, pushout.timing_type, pushout.constraint, pushout.runs) == ("D_setup_rise", "setup_rising", "rise_constraint", 17)


def test_missing_pushout_result_is_an_error(tmp_path):
    view = unseen.constraint_views(library(tmp_path), DFF, "tt")["D_hold_fall"]
    result = PointResult(capture=-3.0, pushout=None, reference_delay=None, far_offset=500.0, p=0.1)
    other = PointResult(capture=-3.0, pushout=-2.0, reference_delay=40.0, far_offset=500.0, p=0.1)
    with pytest.raises(UnseenError, match="no pushout result"):
        unseen.judged_point(view, 7.5, 30.0, {"settled": other, "active": result}, 12, "pushout")
    with pytest.raises(UnseenError, match="exactly the starts"):
        unseen.judged_point(view, 7.5, 30.0, {"settled": other}, 12, "pushout")


# liberty tables against the cell

def test_tables_match_the_cell_description(tmp_path):
    pairs = unseen.matched_tables(cells.load("DFFHQNx1"), "tt", library(tmp_path, flop(widths_of=(1, 0))))
    assert [table.name for table, view in pairs] == ["D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall",
                                                     "CLK_pulse_high_D1", "CLK_pulse_low_D1", "CLK_pulse_high_D0",
                                                     "CLK_pulse_low_D0"]
    assert all(table.name == view.name for table, view in pairs)


def test_missing_table_is_named(tmp_path):
    with pytest.raises(UnseenError, match="no table D_hold_rise.*no table D_hold_fall"):
        unseen.matched_tables(cells.load("DFFHQNx1"), "tt", library(tmp_path, flop(kinds=("setup",), widths_of=(1, 0))))
    with pytest.raises(UnseenError, match="no table CLK_pulse_high_D0 .rise_constraint of CLK, min_pulse_width to CLK.; "
                                          ".*no table CLK_pulse_low_D0"):
        unseen.matched_tables(cells.load("DFFHQNx1"), "tt", library(tmp_path, flop(widths_of=(1,))))


def test_extra_table_is_an_error(tmp_path):
    with pytest.raises(UnseenError, match="rise_constraint of pin D recovery_rising to CLK is not in the description"):
        unseen.matched_tables(cells.load("DFFHQNx1"), "tt", library(tmp_path, flop(kinds=("setup", "hold", "recovery"),
                                                                                   widths_of=(1, 0))))


# pulse widths
def test_pulse_table_has_one_point_in_its_last_interval():
    assert unseen.unseen_points(widths(40.0)) == [(226.0, 226.0)]
    with pytest.raises(UnseenError, match="no unseen point lies inside 5 to 160 ps"):
        unseen.unseen_points(Vector(SLEWS[:-1], [1.0] * 6))
    with pytest.raises(UnseenError, match="lies on the table's grid"):
        unseen.unseen_points(Vector([5.0, 226.0, 320.0], [1.0, 2.0, 3.0]))


def test_pulse_point_is_interpolated_on_its_own_axis(tmp_path):
    views = unseen.constraint_views(library(tmp_path, flop(widths_of=(1, 0))), DFF, "tt")
    view = views["CLK_pulse_low_D0"]
    assert (view.timing_type, view.constraint, view.when, view.related) == ("min_pulse_width", "fall_constraint", "!D", "CLK")
    result = {"settled": PointResult(capture=80.0, pushout=87.5, reference_delay=60.0, far_offset=326.0, p=0.1),
              "active": PointResult(capture=80.0, pushout=87.0, reference_delay=60.5, far_offset=326.0, p=0.1)}
    judged = unseen.judged_point(view, 226.0, 226.0, result, 19, "pushout")
    # 30 + 0.25 * 226 by hand
    assert judged.interpolated == pytest.approx(86.5, abs=1e-9)
    assert judged.error == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(UnseenError, match="needs one transition"):
        unseen.judged_point(view, 226.0, 113.0, result, 19, "pushout")


def test_pulse_rows_of_a_report_are_judged(tmp_path):
    library(tmp_path, flop(widths_of=(1, 0)))
    rows = [Point(DFF, "tt", name, "min_pulse_width", group, "pushout", 226.0, 226.0, value + error, value, 18)
            for name, group, value, error in (("CLK_pulse_high_D1", "rise_constraint", 95.5, 0.3),
                                              ("CLK_pulse_low_D1", "fall_constraint", 85.5, -2.1),
                                              ("CLK_pulse_high_D0", "rise_constraint", 96.5, 0.0),
                                              ("CLK_pulse_low_D0", "fall_constraint", 86.5, 1.2))]
    report = unseen.write_csv(tmp_path / "report.csv", rows + unseen.read_rows(CASES / "unseen_good.csv"))
    points, problems = unseen.check_report(report, tmp_path / "liberty")
    assert problems == [] and len(points) == 20
    worst = unseen.worst(points)
    assert (worst.table, worst.error) == ("CLK_pulse_low_D1", pytest.approx(-2.1, abs=1e-6))

    moved = report.read_text().replace("CLK_pulse_high_D0,min_pulse_width,rise_constraint,pushout,226,226",
                                       "CLK_pulse_high_D0,min_pulse_width,rise_constraint,pushout,226,260")
    report.write_text(moved)
    points, problems = unseen.check_report(report, tmp_path / "liberty")
    assert f"missing row: {DFF} tt CLK_pulse_high_D0 (226, 226) ps" in problems


def test_pulse_table_on_a_two_axis_template_is_an_error(tmp_path):
    path = library(tmp_path, flop(widths_of=(1,)))
    text = path.read_text()
    old = "lu_table_template (mpw_constraint_template_7x7) {\n    variable_1 : constrained_pin_transition;"
    assert old in text
    path.write_text(text.replace(old, old.replace("constrained_pin_transition", "related_pin_transition")))
    with pytest.raises(UnseenError, match="does not use a template of constrained_pin_transition alone"):
        unseen.constraint_views(path, DFF, "tt")


def test_library_of_another_corner_is_an_error(tmp_path):
    path = library(tmp_path, corner="ss")
    with pytest.raises(UnseenError, match="is not DFFHQNx1_ASAP7_75t_R_tt"):
        unseen.matched_tables(cells.load("DFFHQNx1"), "tt", path)


def test_missing_and_garbled_liberty_are_errors(tmp_path):
    with pytest.raises(UnseenError, match="no such file"):
        unseen.constraint_views(tmp_path / "none.lib", DFF, "tt")
    path = library(tmp_path)
    path.write_text(path.read_text().replace('"12.355, 12.51', '"12.355, 1x.51', 1))
    with pytest.raises(UnseenError, match="not a number"):
        unseen.constraint_views(path, DFF, "tt")


def test_swapped_template_axes_are_an_error(tmp_path):
    path = library(tmp_path)
    text = path.read_text()
    swapped = (text.replace("variable_1 : constrained_pin_transition", "variable_1 : related_pin_transition", 1)
               .replace("variable_2 : related_pin_transition", "variable_2 : constrained_pin_transition", 1))
    assert swapped != text
    path.write_text(swapped)
    with pytest.raises(UnseenError, match="does not use a template"):
        unseen.constraint_views(path, DFF, "tt")


# report file

def test_report_that_agrees_with_the_library_passes(tmp_path):
    library(tmp_path)
    points, problems = unseen.check_report(CASES / "unseen_good.csv", tmp_path / "liberty")
    assert problems == []
    assert len(points) == 16
    worst = unseen.worst(points)
    assert (worst.table, worst.constrained, worst.related) == ("D_setup_rise", 226.0, 260.0)
    assert worst.error == pytest.approx(1.95, abs=1e-6)


def test_report_with_an_entry_over_the_bound_fails(tmp_path):
    library(tmp_path)
    points, problems = unseen.check_report(CASES / "unseen_over.csv", tmp_path / "liberty")
    assert problems == []
    worst = unseen.worst(points)
    assert (worst.table, worst.constrained) == ("D_hold_fall", 56.0)
    assert worst.error == pytest.approx(2.1, abs=1e-6)
    assert unseen.summary(points, problems, "unseen report", "rows", full=True)[1] is False


def test_report_with_a_missing_row_fails(tmp_path):
    library(tmp_path)
    points, problems = unseen.check_report(CASES / "unseen_missing_row.csv", tmp_path / "liberty")
    assert problems == [f"missing row: {DFF} tt D_hold_rise (226, 260) ps"]
    assert len(points) == 15


def test_report_with_a_stale_row_fails(tmp_path):
    library(tmp_path)
    points, problems = unseen.check_report(CASES / "unseen_stale_row.csv", tmp_path / "liberty")
    assert len(problems) == 1
    assert problems[0].startswith(f"stale row {DFF} tt D_recovery_rise (7.5, 30) ps")


def test_report_row_at_another_point_is_stale(tmp_path):
    library(tmp_path)
    report = tmp_path / "moved.csv"
    report.write_text((CASES / "unseen_good.csv").read_text().replace("D_hold_rise,hold_rising,rise_constraint,pushout,56,", "D_hold_rise,hold_rising,rise_constraint,pushout,60,"))
    points, problems = unseen.check_report(report, tmp_path / "liberty")
    assert any("D_hold_rise (60, 113) ps: not one of the table's unseen points" in problem for problem in problems)
    assert f"missing row: {DFF} tt D_hold_rise (56, 113) ps" in problems


def test_report_row_twice_fails(tmp_path):
    library(tmp_path)
    lines = (CASES / "unseen_good.csv").read_text().splitlines()
    report = tmp_path / "twice.csv"
    report.write_text("\n".join(lines + [lines[3]]) + "\n")
    points, problems = unseen.check_report(report, tmp_path / "liberty")
    assert problems == [f"row {DFF} tt D_setup_rise (226, 260) ps appears twice"]


def test_report_of_another_criterion_fails(tmp_path):
    library(tmp_path)
    points, problems = unseen.check_report(CASES / "unseen_good.csv", tmp_path / "liberty", criterion="capture")
    assert len(problems) == 16 and all("searched under pushout" in problem for problem in problems)


def test_changed_table_is_judged_by_its_new_values(tmp_path):
    # the stored error of 2.1 ps at D_hold_fall (56, 113) shrinks to 1.6 ps once the table rises by 0.5 ps
    library(tmp_path, flop(shifts={("hold_rising", "fall_constraint"): 0.5}))
    points, problems = unseen.check_report(CASES / "unseen_over.csv", tmp_path / "liberty")
    assert problems == []
    moved = next(row for row in points if (row.table, row.constrained) == ("D_hold_fall", 56.0))
    assert moved.interpolated == pytest.approx(-3.0628 + 0.5, abs=1e-6)
    assert moved.error == pytest.approx(1.6, abs=1e-6)
    assert unseen.worst(points).error == pytest.approx(1.95, abs=1e-6)
    assert unseen.summary(points, problems, "unseen report", "rows")[1] is True

    # the stored error of 1.95 ps at D_setup_rise (226, 260) grows to 2.05 ps once the table falls by 0.1 ps
    library(tmp_path, flop(shifts={("setup_rising", "rise_constraint"): -0.1}))
    points, problems = unseen.check_report(CASES / "unseen_good.csv", tmp_path / "liberty")
    assert problems == []
    assert unseen.worst(points).error == pytest.approx(2.05, abs=1e-6)
    assert unseen.summary(points, problems, "unseen report", "rows")[1] is False


@pytest.mark.parametrize("name, message", [
    ("unseen_not_a_number.csv", "direct_ps is '16.3x1', not a number"),
    ("unseen_short_row.csv", "line 6: row does not have the 12 fields"),
    ("unseen_no_runs_column.csv", "header is"),
    ("unseen_none.csv", "no such report"),
])
def test_garbled_or_missing_report_fails(tmp_path, name, message):
    library(tmp_path)
    with pytest.raises(UnseenError, match=message):
        unseen.check_report(CASES / name, tmp_path / "liberty")


def test_row_whose_error_is_not_its_difference_fails(tmp_path):
    library(tmp_path)
    report = tmp_path / "error.csv"
    report.write_text((CASES / "unseen_good.csv").read_text().replace(",0.4200,17", ",0.5200,17"))
    with pytest.raises(UnseenError, match="error_ps 0.52 is not direct_ps minus interpolated_ps"):
        unseen.check_report(report, tmp_path / "liberty")


def test_folder_without_liberty_fails(tmp_path):
    (tmp_path / "liberty" / "tt").mkdir(parents=True)
    with pytest.raises(UnseenError, match="holds no Liberty file"):
        unseen.check_report(CASES / "unseen_good.csv", tmp_path / "liberty")


def test_written_report_reads_back_and_keeps_other_cells(tmp_path):
    report = tmp_path / "reports" / "unseen_points.csv"
    shutil.copy(CASES / "unseen_good.csv", tmp_path / "old.csv")
    other = Point("DFFLQx4_ASAP7_75t_R", "tt", "D_setup_fall", "setup_falling", "fall_constraint", "pushout",
                  7.5, 30.0, 11.25, 10.5, 14)
    unseen.write_csv(report, [other])
    unseen.write_csv(report, unseen.read_rows(tmp_path / "old.csv"))
    rows = unseen.read_rows(report)
    assert len(rows) == 17
    assert rows[0] == other
    assert rows[1:] == unseen.read_rows(CASES / "unseen_good.csv")

    fresh = point(0.25)
    unseen.write_csv(report, [fresh])
    assert unseen.read_rows(report) == [other, fresh]


def test_garbled_existing_report_is_not_overwritten(tmp_path):
    report = tmp_path / "unseen_points.csv"
    shutil.copy(CASES / "unseen_not_a_number.csv", report)
    with pytest.raises(UnseenError, match="not a number"):
        unseen.write_csv(report, [point(0.25)])
    assert report.read_text() == (CASES / "unseen_not_a_number.csv").read_text()


# command

def test_command_passes_a_report_that_agrees(tmp_path, capsys):
    library(tmp_path)
    code, lines = run(["unseen", "--report", str(CASES / "unseen_good.csv"), "--library", str(tmp_path / "liberty")], capsys)
    assert code == 0
    assert len(lines) == 17
    assert lines[-1] == (f"unseen report: worst error 1.950 ps at {DFF} tt D_setup_rise (226, 260) ps over 16 rows, "
                         "bound 2 ps: PASS")


@pytest.mark.parametrize("name", ["unseen_over.csv", "unseen_missing_row.csv", "unseen_stale_row.csv",
                                  "unseen_not_a_number.csv", "unseen_none.csv"])
def test_command_fails_a_bad_report(tmp_path, capsys, name):
    library(tmp_path)
    code, lines = run(["unseen", "--report", str(CASES / name), "--library", str(tmp_path / "liberty")], capsys)
    assert code == 1
    assert lines[-1].startswith("unseen report:") and lines[-1].endswith("bound 2 ps: FAIL")


def test_command_fails_without_a_liberty_file(tmp_path, capsys):
    code, lines = run(["unseen", "--cell", "DFFHQNx1", "--corner", "tt", "--liberty", str(tmp_path / "none.lib"),
                       "--build", str(tmp_path / "build")], capsys)
    assert code == 1
    assert not (tmp_path / "build").exists()


def test_command_fails_on_a_table_with_no_point_inside(tmp_path, capsys):
    path = library(tmp_path, flop(index=[5, 7], widths_of=(1, 0)))
    code, lines = run(["unseen", "--cell", "DFFHQNx1", "--corner", "tt", "--liberty", str(path),
                       "--build", str(tmp_path / "build")], capsys)
    assert code == 1
    assert sum("no unseen point lies inside 5 to 7 by 5 to 7 ps" in line for line in lines) == 4
    assert sum("no unseen point lies inside 5 to 7 ps" in line for line in lines) == 4
    assert lines[-1] == "unseen points: no points judged, 8 errors, bound 2 ps: FAIL"


def test_command_needs_a_cell_or_a_report(capsys):
    options = argparse.Namespace(report=None, cell=None, corner="tt", liberty=None, criterion="pushout",
                                 csv=None, workers=None, build="build", library="liberty")
    assert unseen.main(options) == 1
    assert "needs --cell, --liberty" in capsys.readouterr().out


# delay tables from a data pin

LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
DHL = "DHLx1_ASAP7_75t_R"


def delay_point(error, direct=100.0, table="D_to_Q_cell_rise"):
    return Point(DHL, "tt", table, "combinational", "cell_rise", "delay", 56.0, 17.28, direct, direct - error, 2)


@pytest.mark.parametrize("direct, bound", [(100.0, 5.0), (20.0, 2.0), (40.0, 2.0), (41.0, 2.05)])
def test_delay_bound_is_five_percent_or_two_ps(direct, bound):
    for sign in (1, -1):
        assert unseen.within(delay_point(sign * bound, direct))
        assert not unseen.within(delay_point(sign * (bound + 0.01), direct))


def test_worst_is_the_point_nearest_its_own_bound_in_both_orders():
    constraint, delay = point(1.9), delay_point(4.0)
    assert unseen.worst([constraint, delay]) is constraint
    assert unseen.worst([delay, constraint]) is constraint
    delay = delay_point(4.95)
    assert unseen.worst([constraint, delay]) is delay
    assert unseen.worst([delay, constraint]) is delay
    text, passed = unseen.summary([constraint, delay_point(5.01)], [], "unseen points", "points")
    assert not passed and "bound 5 ps" in text and "(56 ps, 17.28 fF)" in text


def test_four_delay_points_off_the_kit_grid():
    table = Table(SLEWS, LOADS, [[10.0 + x + 5 * y for y in LOADS] for x in SLEWS])
    points = unseen.unseen_points(table, "delay", unseen.DELAY_POINTS)
    assert points == [(7.5, 1.08), (7.5, 4.32), (56.0, 17.28), (226.0, 34.56)]
    # the first interval of both axes and the last interval of both axes are sampled
    assert SLEWS[0] < points[0][0] < SLEWS[1] and LOADS[0] < points[0][1] < LOADS[1]
    assert SLEWS[-2] < points[-1][0] < SLEWS[-1] and LOADS[-2] < points[-1][1] < LOADS[-1]


@pytest.mark.parametrize("old, new, message", [
    ("combinational,cell_rise,delay", "combinational,rise_constraint,delay", "is not one of cell_rise, cell_fall"),
    ("combinational,cell_rise,delay", "combinational,cell_rise,slew", "criterion 'slew'"),
])
def test_garbled_delay_row_fails(tmp_path, old, new, message):
    good = (f"{','.join(unseen.COLUMNS)}\n{DHL},tt,D_to_Q_cell_rise,combinational,cell_rise,delay,56,17.28,"
            "100.0000,99.0000,1.0000,2\n")
    assert unseen.read_rows(_write(tmp_path / "good.csv", good))[0].bound == 5.0
    assert old in good
    with pytest.raises(UnseenError, match=message):
        unseen.read_rows(_write(tmp_path / "bad.csv", good.replace(old, new)))


def test_constraint_row_with_a_delay_group_fails(tmp_path):
    text = (CASES / "unseen_good.csv").read_text().replace("setup_rising,rise_constraint,pushout", "setup_rising,cell_rise,pushout", 1)
    with pytest.raises(UnseenError, match="is not one of rise_constraint, fall_constraint"):
        unseen.read_rows(_write(tmp_path / "bad.csv", text))


def _write(path, text):
    path.write_text(text)
    return path


def test_committed_latch_has_every_table_matched():
    path = Path(__file__).parents[1] / "liberty" / "tt" / f"{DHL}.lib"
    pairs = unseen.matched_tables(cells.load("DHLx1"), "tt", path)
    assert sorted(view.name for _, view in pairs) == sorted([
        "D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall", "CLK_pulse_high_D1", "CLK_pulse_high_D0",
        "D_to_Q_cell_rise", "D_to_Q_cell_fall"])
    assert [unseen.view_points(view) for _, view in pairs if view.timing_type == "combinational"] == [list(unseen.DELAY_POINTS)] * 2


def test_latch_library_without_its_data_arc_fails(tmp_path):
    text = (Path(__file__).parents[1] / "liberty" / "tt" / f"{DHL}.lib").read_text()
    path = tmp_path / f"{DHL}.lib"
    path.write_text(text.replace("timing_type : combinational;", "timing_type : rising_edge;"))
    with pytest.raises(UnseenError, match="no table D_to_Q_cell_rise"):
        unseen.matched_tables(cells.load("DHLx1"), "tt", path)


# a cell with asynchronous pins

ASR = "DFFASRHQNx1_ASAP7_75t_R"
# the case's values and the report's direct values are made up, so the interpolation of the case decides every error
ASR_CASE = CASES / "unseen_asynchronous.lib"
ASR_REPORT = CASES / "unseen_asynchronous.csv"
SIDES = [side.name for side in asynchronous.SIDES]
ASR_TABLES = [
    "D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall",
    "RESETN_recovery_rise", "RESETN_removal_rise", "SETN_recovery_rise", "SETN_removal_rise",
    "CLK_pulse_high_D1", "CLK_pulse_low_D1", "CLK_pulse_high_D0", "CLK_pulse_low_D0",
    "RESETN_pulse_CLK0_D0", "RESETN_pulse_CLK0_D1", "RESETN_pulse_CLK1_D0", "RESETN_pulse_CLK1_D1",
    "SETN_pulse_CLK0_D0", "SETN_pulse_CLK0_D1", "SETN_pulse_CLK1_D0", "SETN_pulse_CLK1_D1",
    "CLK_pulse_high", "CLK_pulse_low", "RESETN_pulse_low", "SETN_pulse_low",
    "RESETN_assert_to_QN_cell_rise", "SETN_assert_to_QN_cell_fall", "SETN_release_to_QN_cell_rise",
]


def asynchronous_library(folder, text=None):
    path = Path(folder) / "liberty" / "tt" / f"{ASR}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ASR_CASE.read_text() if text is None else text)
    return path


def asynchronous_view(tmp_path, name):
    return unseen.constraint_views(asynchronous_library(tmp_path), ASR, "tt")[name]


def test_asynchronous_case_has_every_table_matched():
    pairs = unseen.matched_tables(cells.load("DFFASRHQNx1"), "tt", ASR_CASE)
    assert [table.name for table, _ in pairs] == ASR_TABLES
    assert all(table.name == view.name for table, view in pairs)
    views = {view.name: view for _, view in pairs}
    assert (views["D_hold_fall"].when, views["SETN_removal_rise"].when) == ("RESETN & SETN", "!D & RESETN")
    assert (views["CLK_pulse_low_D0"].when, views["RESETN_pulse_CLK1_D0"].when) == ("!D & RESETN & SETN", "CLK & !D & SETN")
    delays = [views[name] for name in ASR_TABLES[-3:]]
    assert [(view.related, view.timing_type, view.constraint, view.when) for view in delays] == [
        ("RESETN", "preset", "cell_rise", None), ("SETN", "clear", "cell_fall", None), ("SETN", "preset", "cell_rise", "!RESETN")]
    for name, view in views.items():
        expected = unseen.DELAY_POINTS if view.delay else unseen.PULSE_POINTS if "_pulse_" in name else unseen.POINTS
        assert unseen.view_points(view) == list(expected)


def test_spacing_of_a_compound_when_does_not_matter(tmp_path):
    text = ASR_CASE.read_text().replace('when : "D & SETN";', 'when : " D&SETN ";')
    views = unseen.constraint_views(asynchronous_library(tmp_path, text), ASR, "tt")
    assert views["RESETN_recovery_rise"].when == "D & SETN"


@pytest.mark.parametrize("old, new, message", [
    ('when : "D & SETN";', 'when : "D & & SETN";', "when 'D & & SETN' is not a conjunction"),
    ('when : "CLK & D & SETN";', 'when : "CLK & D | SETN";', "when 'CLK & D | SETN' is not a conjunction"),
    ('when : "!RESETN";', 'when : "!SETN";', "cell_rise of pin QN preset to SETN when '!SETN' is not in the description"),
    ('when : "CLK & D & RESETN";', 'when : "CLK & D";', "fall_constraint of pin SETN min_pulse_width to SETN when 'CLK & D' is not"),
    ('when : "D & SETN";', 'when : "D & RESETN";', "rise_constraint of pin RESETN recovery_rising to CLK when 'D & RESETN' is not"),
    ("timing_type : clear;", "timing_type : preset;", "cell_fall of pin QN preset to SETN is not in the description"),
    ('when : "RESETN & SETN";\n', "", "rise_constraint of pin D setup_rising to CLK is not in the description"),
    ('when : "!D & RESETN & SETN";', 'when : "D & RESETN & SETN";', "a second table named CLK_pulse_high_D1"),
])
def test_garbled_or_undescribed_group_fails(tmp_path, old, new, message):
    text = ASR_CASE.read_text()
    assert old in text
    path = asynchronous_library(tmp_path, text.replace(old, new, 1))
    with pytest.raises(UnseenError, match=message.replace("|", r"\|")):
        unseen.matched_tables(cells.load("DFFASRHQNx1"), "tt", path)


def test_missing_asynchronous_delay_table_is_named(tmp_path):
    text = ASR_CASE.read_text()
    assert text.count("cell_fall (delay_template_3x3)") == 2
    path = asynchronous_library(tmp_path, text.replace("cell_fall (delay_template_3x3)", "fall_transition (delay_template_3x3)"))
    with pytest.raises(UnseenError, match=r"no table SETN_assert_to_QN_cell_fall \(cell_fall of QN, clear to SETN\)"):
        unseen.matched_tables(cells.load("DFFASRHQNx1"), "tt", path)


def side_values(delays, transition=20.0, asserted=()):
    # a side state that starts with a pin asserted also holds the third start
    values = {side: {"settled": {"delay": delay, "transition": transition}, "active": {"delay": delay - 0.5, "transition": transition}}
              for side, delay in delays.items()}
    for side in asserted:
        values[side]["reset"] = {"delay": delays[side] - 1.0, "transition": transition}
    return values


def test_asynchronous_delay_takes_the_slowest_side(tmp_path):
    view = asynchronous_view(tmp_path, "SETN_release_to_QN_cell_rise")
    for slow, fast in (("CLK0_D1", "CLK1_D0"), ("CLK1_D0", "CLK0_D1")):
        delays = {side: 86.0 for side in SIDES}
        delays[slow], delays[fast] = 88.5, 84.0
        judged = unseen.judged_delay(view, 56.0, 17.28, side_values(delays), 8)
        assert judged.direct == 88.5
        assert (judged.criterion, judged.timing_type, judged.constraint) == ("delay", "preset", "cell_rise")
    # the larger start within a side counts, as in the table
    values = side_values({side: 80.0 for side in SIDES})
    values["CLK1_D1"]["active"]["delay"] = 90.25
    assert unseen.judged_delay(view, 56.0, 17.28, values, 8).direct == 90.25
    del values["CLK0_D0"]
    with pytest.raises(SearchError, match="exactly the side states"):
        unseen.judged_delay(view, 56.0, 17.28, values, 8)


@pytest.mark.parametrize("point", [(226.0, 34.56), (7.5, 1.08)])
def test_asynchronous_delay_bound_is_five_percent_or_two_ps(tmp_path, point):
    view = asynchronous_view(tmp_path, "SETN_release_to_QN_cell_rise")
    table = unseen.interpolated(view, point)

    def judged(direct):
        return unseen.judged_delay(view, *point, side_values({side: direct for side in SIDES}), 8)

    # the bound is 5% of the direct value or 2 ps, whichever is larger, so it is met exactly at these limits
    high, low = max(table + 2.0, table / 0.95), min(table - 2.0, table / 1.05)
    for limit, outward in ((high, 0.01), (low, -0.01)):
        assert unseen.within(judged(limit - outward))
        assert not unseen.within(judged(limit + outward))
    assert judged(high).bound == pytest.approx(2.0 if point == (7.5, 1.08) else 0.05 * high)


def test_asynchronous_report_that_agrees_passes(tmp_path):
    asynchronous_library(tmp_path)
    points, problems = unseen.check_report(ASR_REPORT, tmp_path / "liberty")
    assert problems == [] and len(points) == 60
    assert sorted({point.table for point in points}) == sorted(ASR_TABLES)
    worst = unseen.worst(points)
    assert (worst.table, worst.constrained, worst.related) == ("SETN_release_to_QN_cell_rise", 226.0, 34.56)
    assert worst.error == pytest.approx(8.6, abs=1e-4) and worst.bound == pytest.approx(9.7805, abs=1e-4)
    assert unseen.summary(points, problems, "unseen report", "rows", full=True)[1] is True


def test_asynchronous_report_beside_another_cell_passes(tmp_path):
    asynchronous_library(tmp_path)
    library(tmp_path)
    report = unseen.write_csv(tmp_path / "report.csv", unseen.read_rows(CASES / "unseen_good.csv") + unseen.read_rows(ASR_REPORT))
    points, problems = unseen.check_report(report, tmp_path / "liberty")
    assert problems == [] and len(points) == 16 + 60


def test_asynchronous_report_over_the_bound_or_short_of_a_row_fails(tmp_path):
    asynchronous_library(tmp_path)
    text = ASR_REPORT.read_text()
    old = "SETN_release_to_QN_cell_rise,preset,cell_rise,delay,226,34.56,195.6107,187.0107,8.6000,8"
    assert old in text
    report = tmp_path / "over.csv"
    report.write_text(text.replace(old, old.replace("195.6107", "197.1107").replace("8.6000", "10.1000")))
    points, problems = unseen.check_report(report, tmp_path / "liberty")
    assert problems == []
    text_line, passed = unseen.summary(points, problems, "unseen report", "rows", full=True)
    assert not passed and "SETN_release_to_QN_cell_rise (226 ps, 34.56 fF)" in text_line

    pulse = next(line for line in text.splitlines() if line.startswith(f"{ASR},tt,SETN_pulse_CLK1_D0,"))
    report.write_text(text.replace(pulse + "\n", ""))
    points, problems = unseen.check_report(report, tmp_path / "liberty")
    assert problems == [f"missing row: {ASR} tt SETN_pulse_CLK1_D0 (226, 226) ps"]


def test_liberty_file_of_an_undescribed_cell_fails(tmp_path):
    path = asynchronous_library(tmp_path)
    path.rename(path.with_name("DFFXYZx1_ASAP7_75t_R.lib"))
    with pytest.raises(UnseenError, match="0 cell descriptions name DFFXYZx1_ASAP7_75t_R"):
        unseen.check_report(ASR_REPORT, tmp_path / "liberty")


def starts(value, names=("settled", "active")):
    return {start: {"pushout": value, "capture": value} for start in names}


def written_result():
    # stored results made up at three points a side, as the library writer reads them
    cell = cells.load("DFFASRHQNx1")
    slews, loads = SLEWS[:3], LOADS[:3]
    templates = dict(conventions().templates)
    templates["delay_template_7x7"] = Template("delay_template_7x7", list(unseen.DELAY_VARIABLES), [SLEWS, LOADS])
    grid = [(i, j) for i in range(3) for j in range(3)]
    edges = {start: {"cell_rise": 30.0, "rise_transition": 10.0, "cell_fall": 28.0, "fall_transition": 9.0}
             for start in ("settled", "active")}
    delays = {"CLK": {key: edges for key in grid}}
    for arc in cell.delays:
        if "edge" in arc:
            names = [side.name for side in asynchronous.arc_sides(cell, arc)]
            asserted = [side.name for side in asynchronous.arc_sides(cell, arc) if "reset" in characterise.side_starts(cell, arc, side)]
            delays[characterise.delay_name(cell, arc)] = {key: side_values({side: 25.0 + sum(key) for side in names}, 20.0, asserted)
                                                          for key in grid}
    constraints = {table.name: {key: starts(5.0 + sum(key), characterise.table_starts(table)) for key in grid}
                   for table in characterise.constraint_tables(cell)}
    pulses = {table.name: {(i, 0): starts(40.0 + i) for i in range(3)} for table in characterise.pulse_tables(cell)}
    return characterise.Characterisation(cell, Conventions(**{**vars(conventions()), "templates": templates}), loads, delays,
                                         {pin: {"rise": 0.5, "fall": 0.5} for pin in cell.inputs}, constraints, (slews, slews),
                                         {}, pulses, slews)


def test_view_written_by_the_library_writer_is_matched_in_full(tmp_path, monkeypatch):
    monkeypatch.setattr(writer.kit, "cell_area", lambda name: 0.37908)
    result = written_result()
    path = writer.write(result, tmp_path / "liberty", "intime7 characterise --cell DFFASRHQNx1 --corner tt")
    pairs = unseen.matched_tables(result.cell, "tt", path)
    assert [view.name for _, view in pairs] == ASR_TABLES
