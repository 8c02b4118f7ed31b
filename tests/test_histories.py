import pytest

from intime7.validate import histories
from intime7.validate.histories import HistoryError, Row

CELL = "DFFHQNx1_ASAP7_75t_R"


def rows(values, table="D_setup_fall"):
    return [Row(CELL, "tt", table, 56.0, 113.0, name, value - 4.0, value, 18) for name, value in values.items()]


def test_worst_history_against_the_larger_start_in_both_orders():
    for settled, active in ((8.66, 11.92), (11.92, 8.66)):
        found = histories.verdicts(rows({"settled": settled, "cycles64_held": active, "cycles1024_held": 12.00,
                                         "cycles1_held_idle1e+06": 10.73}))
        assert len(found) == 1
        verdict = found[0]
        assert (verdict.starts, verdict.worst, verdict.worst_history) == (11.92, 12.00, "cycles1024_held")
        assert verdict.shortfall == pytest.approx(0.08) and verdict.passed


@pytest.mark.parametrize("worst, passed", [(12.019, True), (12.021, False)])
def test_shortfall_just_either_side_of_the_bound(worst, passed):
    verdict = histories.verdicts(rows({"settled": 8.66, "cycles64_held": 11.92, "cycles1024_held": worst}))[0]
    assert verdict.passed == passed
    assert ("PASS" if passed else "FAIL") in verdict.line()


def test_a_start_that_is_the_worst_passes():
    verdict = histories.verdicts(rows({"settled": 20.41, "cycles64_held": 19.63, "cycles1_held": 19.70}))[0]
    assert (verdict.worst_history, verdict.shortfall) == ("settled", 0.0)


def test_capture_criterion_reads_the_capture_column():
    verdict = histories.verdicts(rows({"settled": 8.0, "cycles64_held": 9.0, "cycles256_held": 9.5}), "capture")[0]
    assert (verdict.starts, verdict.worst) == (5.0, 5.5)


@pytest.mark.parametrize("values, message", [
    ({"cycles64_held": 11.9, "cycles1024_held": 12.0}, "no value from the settled start"),
    ({"settled": 8.7, "cycles1024_held": 12.0}, "no value from the cycles64_held start"),
])
def test_missing_start_fails(values, message):
    with pytest.raises(HistoryError, match=message):
        histories.verdicts(rows(values))


def test_history_twice_fails():
    found = rows({"settled": 8.7, "cycles64_held": 11.9}) + rows({"settled": 8.8})
    with pytest.raises(HistoryError, match="twice"):
        histories.verdicts(found)


def test_unknown_criterion_fails():
    with pytest.raises(HistoryError, match="criterion"):
        histories.verdicts(rows({"settled": 8.7, "cycles64_held": 11.9}), "median")


def test_report_round_trip_and_garbled_rows(tmp_path):
    path = histories.write_csv(tmp_path / "study.csv", rows({"settled": 8.66, "cycles64_held": 11.92}))
    assert [(row.history, row.pushout) for row in histories.read_rows(path)] == [("settled", 8.66), ("cycles64_held", 11.92)]
    text = path.read_text()
    for garbled, message in ((text.replace("11.9200", "eleven"), "not a number"), (text.replace(",18\n", ",\n", 1), "fields"),
                             (text.replace("pushout_ps", "value"), "header"), (text.replace("8.6600", "nan"), "nan"),
                             (text.replace(",18\n", ",1.5\n", 1), "not a count")):
        path.write_text(garbled)
        with pytest.raises(HistoryError, match=message):
            histories.read_rows(path)
    with pytest.raises(HistoryError, match="no such report"):
        histories.read_rows(tmp_path / "absent.csv")


def test_two_points_of_one_table_are_judged_apart():
    found = rows({"settled": 8.66, "cycles64_held": 11.92}) + [
        Row(CELL, "tt", "D_setup_fall", 250.0, 100.0, name, 0.0, value, 18)
        for name, value in {"settled": 8.66, "cycles64_held": 11.92, "cycles1024_held": 12.17}.items()]
    judged = {verdict.point: verdict for verdict in histories.verdicts(found)}
    assert judged[(56.0, 113.0)].passed and not judged[(250.0, 100.0)].passed
    assert "at (250, 100) ps" in judged[(250.0, 100.0)].line()


def test_report_keeps_other_tables(tmp_path):
    path = histories.write_csv(tmp_path / "study.csv", rows({"settled": 8.66, "cycles64_held": 11.92}))
    histories.write_csv(path, rows({"settled": -4.5, "cycles64_held": -4.0}, table="D_hold_rise"))
    histories.write_csv(path, rows({"settled": 8.70, "cycles64_held": 11.90}))
    found = {(row.table, row.history): row.pushout for row in histories.read_rows(path)}
    assert found == {("D_hold_rise", "settled"): -4.5, ("D_hold_rise", "cycles64_held"): -4.0,
                     ("D_setup_fall", "settled"): 8.70, ("D_setup_fall", "cycles64_held"): 11.90}


def test_study_histories_cover_idle_times_and_both_data_modes():
    names = [item.name for item in histories.HISTORIES]
    assert len(names) == len(set(names)) == 16
    assert "cycles64_held" in names and "cycles1024_toggling" in names and "cycles1_held_idle1e+08" in names
    assert histories.ACTIVE == "cycles64_held"


# a table studied with the reset sequence was written as the largest of three starts

@pytest.mark.parametrize("settled, active, reset", [(-49.6, -39.7, -36.9), (-36.9, -39.7, -49.6), (-39.7, -36.9, -49.6)])
def test_reset_sequence_table_is_held_by_the_largest_of_three_starts(settled, active, reset):
    values = {"settled": settled, "cycles64_held": active, "cycles64_held_asserted": reset, "cycles1024_held_asserted": -36.85,
              "cycles256_held": -40.0}
    found = histories.verdicts(rows(values, "RESETN_recovery_rise"))
    assert len(found) == 1 and found[0].starts == -36.9 and found[0].worst_history == "cycles1024_held_asserted"
    assert found[0].shortfall == pytest.approx(0.05) and found[0].passed


def test_reset_sequence_rows_without_the_third_start_fail():
    values = {"settled": -49.6, "cycles64_held": -39.7, "cycles1024_held_asserted": -36.85}
    with pytest.raises(HistoryError, match="no value from the cycles64_held_asserted start"):
        histories.verdicts(rows(values, "RESETN_recovery_rise"))


def test_reset_sequence_histories_serve_only_the_tables_that_start_with_a_pin_asserted():
    from intime7 import cells
    from intime7.measure import characterise

    cell = cells.load("DFFASRHQNx1")
    every = histories.HISTORIES + histories.RESET_HISTORIES
    for table in characterise.constraint_tables(cell) + characterise.pulse_tables(cell):
        found = histories.table_histories(table, every)
        asserted = [item.name for item in found if item.asserted]
        if table.name.split("_")[1] in ("recovery", "removal"):
            assert asserted == [f"cycles{count}_held_asserted" for count in (1, 8, 64, 256, 1024)]
        else:
            assert asserted == []
        assert len(found) - len(asserted) == len(histories.HISTORIES)
