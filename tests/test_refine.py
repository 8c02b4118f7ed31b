from pathlib import Path

import pytest

from intime7 import cells, conventions
from intime7.measure import characterise
from intime7.tables import Table, Template, Vector, greater
from intime7.validate import unseen
from intime7.validate.interpolate import bilinear, linear
from intime7.views.liberty import Writer, write_table

GRID = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
REFINED = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 226.0, 320.0]


def scan_cell(refine):
    cell = cells.load("SDFHx2")
    cell.refine = refine
    return cell


# the index

@pytest.mark.parametrize("added", [[226.0], [226.0, 190.0], [269.0, 190.0, 226.0]])
def test_added_values_are_written_in_ascending_order(added):
    cell = scan_cell({"tt": {"CLK_pulse_low": {"index_1": added}}})
    index = cells.refined_index(cell, "tt", "CLK_pulse_low", "index_1", GRID)
    assert index == sorted(GRID + added) and index[5] == 160.0 and index[-1] == 320.0

    writer = Writer()
    template = Template("mpw_constraint_template_7x7", ["constrained_pin_transition"], [GRID])
    write_table(writer, "fall_constraint", Vector(index, [float(k) for k in range(len(index))]), template, "case")
    assert f'index_1 ("{", ".join(f"{value:g}" for value in index)}");' in writer.text()


@pytest.mark.parametrize("value", [160.0, 320.0, 400.0, 2.0])
def test_added_value_on_or_outside_the_grid_is_refused(value):
    cell = scan_cell({"tt": {"CLK_pulse_low": {"index_1": [value]}}})
    with pytest.raises(cells.CellError, match="not strictly inside"):
        cells.refined_index(cell, "tt", "CLK_pulse_low", "index_1", GRID)


@pytest.mark.parametrize("refine, message", [
    ({"tt": {"CLK_pulse_low": {"index_1": [100.0, 190.0, 226.0, 269.0]}}}, "more than the limit of 3"),
    ({"tt": {"CLK_pulse_low": {"index_1": [226.0, 226.0]}}}, "distinct positive numbers"),
    ({"tt": {"CLK_pulse_low": {"index_1": ["226"]}}}, "distinct positive numbers"),
    ({"tt": {"CLK_pulse_low": {"index_3": [226.0]}}}, "added values under index_1 or index_2"),
    ({"nokit": {"CLK_pulse_low": {"index_1": [226.0]}}}, "families of a described corner"),
    ({"tt": {"CLK_pulse_low": [226.0]}}, "added values under"),
])
def test_garbled_refinement_is_refused(tmp_path, refine, message):
    text = (cells.CELLS / "SDFHx2.toml").read_text()
    lines = ["", "[refine]"] + [f"{corner} = {toml(families)}" for corner, families in refine.items()]
    (tmp_path / "SDFHx2.toml").write_text(text + "\n".join(lines) + "\n")
    with pytest.raises(cells.CellError, match=message):
        cells.load("SDFHx2", tmp_path)


def toml(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml(item) for item in value) + "]"
    return f'"{value}"' if isinstance(value, str) else repr(value)


# a family follows its refined member

def test_refining_a_family_refines_every_table_that_feeds_its_group():
    cell = scan_cell({"tt": {"CLK_pulse_low": {"index_1": [226.0]}}})
    index = conventions.corner("tt").templates["constraint_template_7x7"].indices
    pulses = characterise.pulse_tables(cell)
    found = {table.name: characterise.table_index(cell, "tt", table, index, GRID) for table in pulses}
    low = [table.name for table in pulses if not table.high]
    assert len(low) == 8 and all(found[name] == [REFINED] for name in low)
    assert all(found[table.name] == [GRID] for table in pulses if table.high)
    # the group without when takes the widest of the family point by point, on one index
    widest = Vector(REFINED, [float(k) for k in range(8)])
    assert greater(widest, Vector(REFINED, [3.0] * 8)).values == [3.0, 3.0, 3.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    with pytest.raises(ValueError, match="different indices"):
        greater(widest, Vector(GRID, [3.0] * 7))


def test_unknown_family_is_refused():
    cell = scan_cell({"tt": {"CLK_pulse_sideways": {"index_1": [226.0]}}})
    with pytest.raises(cells.CellError, match="not families of its tables"):
        characterise.check_families(cell, "tt", characterise.pulse_tables(cell))


def test_refined_table_keeps_its_points_apart(tmp_path):
    table = characterise.pulse_tables(cells.load("SDFHx2"))[0]
    assert characterise.results_folder(tmp_path, table, [GRID], [GRID]) == tmp_path / table.name
    assert characterise.results_folder(tmp_path, table, [REFINED], [GRID]) == tmp_path / f"{table.name}_added_226"


def test_refined_table_left_out_stays_out():
    # a refinement at its limit that still misses is listed in omitted, and the table and its group stay out
    cell = scan_cell({"ss": {"CLK_pulse_low": {"index_1": [190.0, 226.0, 269.0]}}})
    table = next(table for table in characterise.pulse_tables(cell) if not table.high)
    omitted = {table.name}
    assert characterise.left_out(cell, omitted, table) and characterise.left_out(cell, omitted, table, "CLK_pulse_low")


# interpolation on a refined grid

def refined_table():
    # every corner differs and no plane fits
    index_2 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 260.0, 320.0]
    values = [[10.0 + 0.5 * i + 0.3 * j + 0.01 * i * j * j for j in range(len(index_2))] for i in range(len(REFINED))]
    return Table(REFINED, index_2, values)


def test_refined_table_interpolates_off_its_new_grid_in_both_axes():
    table = refined_table()
    corners = [table.values[0][0], table.values[0][-1], table.values[-1][0], table.values[-1][-1]]
    assert len(set(corners)) == 4
    # between 160 and 226 on index_1 and between 160 and 260 on index_2
    t, u = (190.0 - 160.0) / 66.0, (200.0 - 160.0) / 100.0
    low_low, low_high, high_low, high_high = table.values[5][5], table.values[5][6], table.values[6][5], table.values[6][6]
    expected = (1 - t) * (1 - u) * low_low + (1 - t) * u * low_high + t * (1 - u) * high_low + t * u * high_high
    assert bilinear(table, 190.0, 200.0) == pytest.approx(expected)
    # the last interval of both axes
    t, u = (269.0 - 226.0) / 94.0, (290.0 - 260.0) / 60.0
    low_low, low_high, high_low, high_high = table.values[6][6], table.values[6][7], table.values[7][6], table.values[7][7]
    expected = (1 - t) * (1 - u) * low_low + (1 - t) * u * low_high + t * (1 - u) * high_low + t * u * high_high
    assert bilinear(table, 269.0, 290.0) == pytest.approx(expected)
    assert bilinear(table, 226.0, 260.0) == table.values[6][6]


def test_refined_vector_interpolates_in_its_new_intervals():
    vector = Vector(REFINED, [20.0, 22.0, 25.0, 31.0, 44.0, 70.0, 93.2, 121.0])
    assert linear(vector, 190.0) == pytest.approx(70.0 + (93.2 - 70.0) * 30.0 / 66.0)
    assert linear(vector, 269.0) == pytest.approx(93.2 + (121.0 - 93.2) * 43.0 / 94.0)


# unseen points of a refined table

def test_unseen_points_fall_in_every_new_interval_and_the_last():
    vector = Vector(REFINED, [float(k) for k in range(8)])
    assert unseen.unseen_points(vector, "case", grid=[GRID]) == [(190.0, 190.0), (269.0, 269.0)]
    # the plain grid keeps its one point, and a point on the grid is refused
    assert unseen.unseen_points(Vector(GRID, [float(k) for k in range(7)]), "case", grid=[GRID]) == [(226.0, 226.0)]
    with pytest.raises(unseen.UnseenError, match="lies on the table's grid"):
        unseen.unseen_points(Vector(REFINED, [float(k) for k in range(8)]), "case")


def test_unseen_points_of_a_two_axis_refinement_cover_both_axes():
    table = refined_table()
    points = unseen.unseen_points(table, "case", grid=[GRID, GRID])
    assert {(190.0, 204.0), (190.0, 288.0), (269.0, 204.0), (269.0, 288.0)} <= set(points)
    assert (226.0, 260.0) not in points and (7.5, 7.5) in points and (56.0, 113.0) in points
    # only index_1 refined: the related position is the last interval's
    one_axis = Table(REFINED, GRID, [[float(i + j) for j in range(7)] for i in range(8)])
    found = unseen.unseen_points(one_axis, "case", grid=[GRID, GRID])
    assert {(190.0, 226.0), (269.0, 226.0)} <= set(found)
    assert all(point[0] not in REFINED and point[1] not in GRID for point in found)



def test_refined_table_of_a_library_is_judged_at_its_new_points(tmp_path):
    # one pulse table of the case on 5, 40, 226, 320 ps against its template's 5, 40, 320 ps
    case = Path(__file__).parent / "cases" / "unseen_asynchronous.lib"
    old = 'index_1 ("5, 40, 320");\n          values ("20.625, 25, 60");'
    text = case.read_text()
    assert text.count(old) == 1
    path = tmp_path / "tt" / "DFFASRHQNx1_ASAP7_75t_R.lib"
    path.parent.mkdir()
    path.write_text(text.replace(old, 'index_1 ("5, 40, 226, 320");\n          values ("20.625, 25, 50, 60");'))
    views = unseen.constraint_views(path, "DFFASRHQNx1_ASAP7_75t_R", "tt")
    view = views["RESETN_pulse_CLK0_D0"]
    assert view.grid == [[5.0, 40.0, 320.0]] and view.table.index_1 == [5.0, 40.0, 226.0, 320.0]
    assert unseen.view_points(view) == [(95.0, 95.0), (269.0, 269.0)]
    assert unseen.view_points(views["RESETN_pulse_CLK0_D1"]) == [(226.0, 226.0)]


@pytest.mark.parametrize("knot, kept", [(223.8, False), (228.2, False), (223.7, True), (228.3, True)])
def test_standard_point_next_to_an_added_knot_is_dropped(knot, kept):
    # 226 ps lies within 1% of a knot from 223.77 to 228.28 ps
    index = sorted(GRID + [knot])
    found = unseen.unseen_points(Vector(index, [float(k) for k in range(8)]), "case", grid=[GRID])
    assert ((226.0, 226.0) in found) == kept


def test_two_axis_refinement_of_a_table_that_feeds_no_group():
    # a recovery table is its own family, refined on both axes
    cell = cells.load("DFFASRHQNx1")
    cell.refine = {"ss": {"RESETN_recovery_rise": {"index_1": [226.0], "index_2": [226.0]}}}
    index = conventions.corner("ss").templates["constraint_template_7x7"].indices
    tables = characterise.constraint_tables(cell)
    found = {table.name: characterise.table_index(cell, "ss", table, index, GRID) for table in tables}
    assert found["RESETN_recovery_rise"] == [REFINED, REFINED]
    assert all(found[name] == [GRID, GRID] for name in found if name != "RESETN_recovery_rise")
    points = unseen.unseen_points(Table(REFINED, REFINED, [[float(i * 8 + j) for j in range(8)] for i in range(8)]), "case",
                                  grid=[GRID, GRID])
    assert {(190.0, 190.0), (190.0, 269.0), (269.0, 190.0), (269.0, 269.0)} <= set(points)


# an edge left out of the widest group leaves every group of that pin and edge

def pulse_cell(omitted):
    cell = cells.load("SDFHx2")
    cell.omitted = {"tt": omitted}
    return cell


@pytest.mark.parametrize("omitted", [["CLK_pulse_low_next1"], ["CLK_pulse_low"]])
def test_edge_left_out_of_the_widest_group_leaves_the_pin_edge_out(omitted):
    cell = pulse_cell(omitted)
    assert characterise.pulse_edge_left_out(cell, set(omitted), "CLK", "fall_constraint")
    assert not characterise.pulse_edge_left_out(cell, set(omitted), "CLK", "rise_constraint")
    assert not characterise.pulse_edge_left_out(cell, set(), "CLK", "fall_constraint")
