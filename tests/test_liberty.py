import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from intime7.conventions import Conventions
from intime7.tables import Table, Template, Vector
from intime7.views.liberty import LibertyError, cell_tables, find_cell, pin_attributes, read_group, read_library, write_library

CASES = Path(__file__).parent / "cases"
COMMAND = "intime7 characterise --cell DFFHQNx1 --corner tt"
SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
DFF = "DFFHQNx1_ASAP7_75t_R"


# made-up inputs

def conventions():
    thresholds = {}
    for edge in ["rise", "fall"]:
        thresholds[f"input_threshold_pct_{edge}"] = 50
        thresholds[f"output_threshold_pct_{edge}"] = 50
        thresholds[f"slew_lower_threshold_pct_{edge}"] = 10
        thresholds[f"slew_upper_threshold_pct_{edge}"] = 90
    thresholds["slew_derate_from_library"] = 1
    return Conventions(
        corner="tt",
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
        voltage_map={"VDD": 0.7, "VSS": 0, "GND": 0},
        templates={
            "delay_template_7x7": Template("delay_template_7x7", ["input_net_transition", "total_output_net_capacitance"], [SLEWS, LOADS]),
            "constraint_template_7x7": Template("constraint_template_7x7", ["constrained_pin_transition", "related_pin_transition"], [SLEWS, SLEWS]),
            "mpw_constraint_template_7x7": Template("mpw_constraint_template_7x7", ["constrained_pin_transition"], [SLEWS]),
            "unused_template_2x2": Template("unused_template_2x2", ["input_net_transition", "total_output_net_capacitance"], [[1, 2], [1, 2]]),
        },
        default_max_transition=320,
        attributes={"delay_model": "table_lookup", "in_place_swap_mode": "match_footprint", "default_fanout_load": 1, "date": "$Date: kit $"},
    )


def table(base, index_1, index_2, slope=0.1):
    # the product term and the long fractions make every value differ and need rounding to six digits
    return Table(
        list(index_1), list(index_2),
        [[base + slope * x + 0.37 * y + 0.0123456789 * x * y for y in index_2] for x in index_1],
    )


def delay_tables(base, edges=("rise", "fall")):
    found = {}
    for k, edge in enumerate(edges):
        found[f"cell_{edge}"] = table(base + k, SLEWS, LOADS, 0.2)
        found[f"{edge}_transition"] = table(base / 2 + k, SLEWS, LOADS, 0.3)
    return found


def constraint_tables(base):
    return {"rise_constraint": table(base, SLEWS, SLEWS), "fall_constraint": table(base + 1.5, SLEWS, SLEWS, -0.05)}


def constraint(related, kind, base, **extra):
    return {"related_pin": related, "timing_type": kind, "template": "constraint_template_7x7", "tables": constraint_tables(base), **extra}


def delay(related, kind, sense, base, edges=("rise", "fall"), **extra):
    return {
        "related_pin": related, "timing_type": kind, "timing_sense": sense, "template": "delay_template_7x7",
        "tables": delay_tables(base, edges), **extra,
    }


def input_pin(name, capacitance, timing=(), **extra):
    return {
        "name": name, "direction": "input", "capacitance": capacitance,
        "rise_capacitance": capacitance * 1.02, "fall_capacitance": capacitance * 0.98, "timing": list(timing), **extra,
    }


POWER = {"VDD": "primary_power", "VSS": "primary_ground"}


def flop():
    return {
        "name": DFF, "area": 0.2916,
        "sequential": {"group": "ff", "variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"},
        "pg_pins": dict(POWER),
        "pins": [
            input_pin("CLK", 0.5, clock=True),
            input_pin("D", 0.6, [constraint("CLK", "setup_rising", 12.0), constraint("CLK", "hold_rising", -4.0)]),
            {"name": "QN", "direction": "output", "function": "IQN", "max_capacitance": 46.08,
             "timing": [delay("CLK", "rising_edge", "non_unate", 20.0)]},
        ],
    }


def latch():
    return {
        "name": "DHLx1_ASAP7_75t_R", "area": 0.2187,
        "sequential": {"group": "latch", "variables": ["IQ", "IQN"], "enable": "CLK", "data_in": "D"},
        "pg_pins": dict(POWER),
        "pins": [
            input_pin("CLK", 0.47, clock=True),
            input_pin("D", 0.55, [constraint("CLK", "setup_falling", 9.0), constraint("CLK", "hold_falling", -3.0)]),
            {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": 46.08,
             "timing": [delay("CLK", "rising_edge", "non_unate", 18.0), delay("D", "combinational", "positive_unate", 15.0)]},
        ],
    }


def clock_gate():
    enable_setup = constraint("CLK", "setup_rising", 14.0)
    enable_hold = constraint("CLK", "hold_rising", -6.0)
    test_setup = constraint("CLK", "setup_rising", 16.0)
    test_hold = constraint("CLK", "hold_rising", -7.0)
    return {
        "name": "ICGx2_ASAP7_75t_R", "area": 0.27702,
        "clock_gating_integrated_cell": "latch_posedge_precontrol",
        "statetable": {
            "inputs": "CLK ENA SE", "internal": "IQ",
            "table": "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N",
        },
        "pg_pins": dict(POWER),
        "pins": [
            input_pin("CLK", 2.1, clock=True, clock_gate_clock_pin=True),
            input_pin("ENA", 0.52, [enable_setup, enable_hold], clock_gate_enable_pin=True),
            input_pin("SE", 0.48, [test_setup, test_hold], clock_gate_test_pin=True),
            {"name": "IQ", "direction": "internal", "internal_node": "IQ"},
            {"name": "GCLK", "direction": "output", "clock_gate_out_pin": True, "state_function": "CLK & IQ",
             "max_capacitance": 92.16,
             "timing": [
                 delay("CLK", "combinational_rise", "positive_unate", 11.0, ("rise",), when="ENA", sdf_cond="ENA"),
                 delay("CLK", "combinational_rise", "positive_unate", 11.5, ("rise",), when="!ENA & SE", sdf_cond="~ENA & SE"),
                 delay("CLK", "combinational_fall", "positive_unate", 10.0, ("fall",)),
             ]},
        ],
    }


def reset_flop():
    return {
        "name": "DFFASRHQNx1_ASAP7_75t_R", "area": 0.37908,
        "sequential": {
            "group": "ff", "variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D",
            "clear": "!RESETN", "preset": "!SETN", "clear_preset_var1": "H", "clear_preset_var2": "L",
        },
        "pg_pins": dict(POWER),
        "pins": [
            input_pin("CLK", 0.5, clock=True),
            input_pin("D", 0.6, [constraint("CLK", "setup_rising", 12.0), constraint("CLK", "hold_rising", -4.0)]),
            input_pin("RESETN", 0.7, [constraint("CLK", "recovery_rising", 8.0), constraint("CLK", "removal_rising", 2.0)]),
            input_pin("SETN", 0.8, [constraint("CLK", "recovery_rising", 9.0), constraint("CLK", "removal_rising", 3.0)]),
            {"name": "QN", "direction": "output", "function": "IQN", "max_capacitance": 46.08,
             "timing": [
                 delay("CLK", "rising_edge", "non_unate", 21.0),
                 delay("RESETN", "preset", "negative_unate", 17.0, ("rise",)),
                 delay("SETN", "clear", "positive_unate", 16.0, ("fall",)),
             ]},
        ],
    }


SAMPLES = {"flop": flop, "latch": latch, "clock_gate": clock_gate, "reset_flop": reset_flop}


def written(tmp_path, cell, settings=None):
    path = tmp_path / "liberty" / "tt" / f"{cell['name']}.lib"
    write_library(path, settings or conventions(), [cell], COMMAND)
    return path


def rounded(value):
    return float(f"{value:.6g}")


def rounded_table(source):
    return Table(
        [rounded(x) for x in source.index_1], [rounded(x) for x in source.index_2],
        [[rounded(value) for value in row] for row in source.values],
    )


# writer

def test_first_line_names_generator_and_command(tmp_path):
    lines = written(tmp_path, flop()).read_text().splitlines()
    assert lines[0] == f"/* generated by intime7: {COMMAND}; do not edit */"
    assert lines[1] == f"library ({DFF}_tt) {{"


def test_library_path_follows_corner_and_cell(tmp_path):
    path = written(tmp_path, flop())
    assert path == tmp_path / "liberty" / "tt" / f"{DFF}.lib"
    assert read_library(path).names == [f"{DFF}_tt"]


@pytest.mark.parametrize("sample", sorted(SAMPLES))
def test_round_trip_tables(tmp_path, sample):
    cell = SAMPLES[sample]()
    tables = cell_tables(read_library(written(tmp_path, cell)), cell["name"])

    expected = {}
    for pin in cell["pins"]:
        for timing in pin.get("timing", []):
            key = (pin["name"], timing["related_pin"], timing["timing_type"], timing.get("when", ""))
            expected[key] = {name: rounded_table(source) for name, source in timing["tables"].items()}
    assert tables == expected
    assert len(tables) == sum(len(pin.get("timing", [])) for pin in cell["pins"])


def test_values_keep_six_significant_digits(tmp_path):
    cell = flop()
    cell["pins"][2]["timing"][0]["tables"]["cell_rise"].values[0][0] = 12.345678912
    cell["pins"][2]["timing"][0]["tables"]["cell_rise"].values[0][1] = 0.000123456789
    text = written(tmp_path, cell).read_text()
    assert '"12.3457, 0.000123457, ' in text

    tables = cell_tables(read_library(written(tmp_path, cell)), DFF)
    row = tables[("QN", "CLK", "rising_edge", "")]["cell_rise"].values[0]
    assert row[:2] == [12.3457, 0.000123457]


def test_values_use_quoted_rows_with_continuations(tmp_path):
    text = written(tmp_path, flop()).read_text()
    block = re.search(r"cell_rise \(delay_template_7x7\) \{\n(.*?)\n\s*\}", text, re.S).group(1).splitlines()
    assert block[0].strip() == 'index_1 ("5, 10, 20, 40, 80, 160, 320");'
    assert block[1].strip() == 'index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");'
    assert block[2].strip() == "values ( \\"
    rows = block[3:10]
    assert all(re.fullmatch(r'\s*"[^"]+", \\', row) for row in rows[:-1])
    assert re.fullmatch(r'\s*"[^"]+" \\', rows[-1])
    assert block[10].strip() == ");"


def test_table_keeps_its_own_indices(tmp_path):
    cell = flop()
    own = table(30.0, [4, 8, 16], [0.5, 1.0, 2.0, 3.0])
    cell["pins"][2]["timing"][0]["tables"]["cell_fall"] = own
    library = read_library(written(tmp_path, cell))
    tables = cell_tables(library, DFF)[("QN", "CLK", "rising_edge", "")]
    assert tables["cell_fall"] == rounded_table(own)
    assert tables["cell_rise"].index_1 == SLEWS

    template = library.find("lu_table_template", "delay_template_7x7")[0]
    assert template.complex_values("index_2") == [["0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08"]]


@pytest.mark.parametrize("sample", sorted(SAMPLES))
def test_round_trip_pin_attributes(tmp_path, sample):
    cell = SAMPLES[sample]()
    library = read_library(written(tmp_path, cell))
    for pin in cell["pins"]:
        expected = {key: value for key, value in pin.items() if key not in ("name", "timing")}
        if pin["direction"] != "internal":
            expected.update(related_power_pin="VDD", related_ground_pin="VSS")
        found = pin_attributes(library, cell["name"], pin["name"])
        assert found == pytest.approx(expected), pin["name"]


def test_round_trip_cell_groups(tmp_path):
    for make in SAMPLES.values():
        cell = make()
        found = find_cell(read_library(written(tmp_path, cell)), cell["name"])
        assert found.attributes["area"] == cell["area"]
        assert {group.names[0]: group.attributes for group in found.find("pg_pin")} == {
            "VDD": {"voltage_name": "VDD", "pg_type": "primary_power"},
            "VSS": {"voltage_name": "VSS", "pg_type": "primary_ground"},
        }
        if "sequential" in cell:
            sequential = dict(cell["sequential"])
            group = found.find(sequential.pop("group"))[0]
            assert group.names == sequential.pop("variables")
            assert group.attributes == sequential
        if "clock_gating_integrated_cell" in cell:
            assert found.attributes["clock_gating_integrated_cell"] == cell["clock_gating_integrated_cell"]
        if "statetable" in cell:
            group = found.find("statetable")[0]
            assert group.names == [cell["statetable"]["inputs"], cell["statetable"]["internal"]]
            rows = [" ".join(row.split()) for row in group.attributes["table"].split(",")]
            assert rows == [row.strip() for row in cell["statetable"]["table"].split(",")]


def test_round_trip_when_and_sdf_cond(tmp_path):
    cell = clock_gate()
    library = read_library(written(tmp_path, cell))
    timings = find_cell(library, cell["name"]).find("pin", "GCLK")[0].find("timing")
    found = [(timing.attributes.get("when"), timing.attributes.get("sdf_cond")) for timing in timings]
    assert found == [("ENA", "ENA"), ("!ENA & SE", "~ENA & SE"), (None, None)]


def pulse_widths(when, sdf_cond, base):
    return {"related_pin": "CLK", "timing_type": "min_pulse_width", "when": when, "sdf_cond": sdf_cond,
            "template": "mpw_constraint_template_7x7",
            "tables": {"rise_constraint": Vector(list(SLEWS), [base + 0.3 * x + 0.00123456789 * x * x for x in SLEWS]),
                       "fall_constraint": Vector(list(SLEWS), [base - 7 + 0.25 * x for x in SLEWS])}}


def test_round_trip_pulse_widths(tmp_path):
    cell = flop()
    cell["pins"][0]["timing"] = [pulse_widths("D", "D", 35.0), pulse_widths("!D", "~D", 28.0)]
    path = written(tmp_path, cell)
    text = path.read_text()
    assert "lu_table_template (mpw_constraint_template_7x7) {" in text and "unused_template_2x2" not in text
    timings = find_cell(read_library(path), DFF).find("pin", "CLK")[0].find("timing")
    assert [(timing.attributes.get("when"), timing.attributes.get("sdf_cond")) for timing in timings] == [("D", "D"), ("!D", "~D")]
    for timing, wanted in zip(timings, cell["pins"][0]["timing"]):
        assert timing.attributes["timing_type"] == "min_pulse_width"
        for group in timing.groups:
            source = wanted["tables"][group.kind]
            assert group.table == Vector([float(x) for x in SLEWS], [rounded(value) for value in source.values])


@pytest.mark.parametrize("template, message", [
    ("constraint_template_7x7", "has 2 variables, a one-axis table has one"),
])
def test_pulse_widths_on_a_two_axis_template_fail(tmp_path, template, message):
    cell = flop()
    timing = pulse_widths("D", "D", 35.0)
    timing["template"] = template
    cell["pins"][0]["timing"] = [timing]
    with pytest.raises(ValueError, match=message):
        written(tmp_path, cell)


def test_pulse_vector_of_wrong_length_fails():
    with pytest.raises(ValueError, match="6 values does not match an index of 7"):
        Vector(list(SLEWS), [1.0] * 6)


def test_round_trip_header(tmp_path):
    settings = conventions()
    library = read_library(written(tmp_path, flop(), settings))
    attributes = library.attributes

    assert attributes["delay_model"] == "table_lookup"
    for key, value in settings.units.items():
        if key != "capacitive_load_unit":
            assert attributes[key] == value
    assert library.complex_values("capacitive_load_unit") == [["1", "ff"]]
    assert {name: float(value) for name, value in library.complex_values("voltage_map")} == settings.voltage_map
    for key, value in settings.thresholds.items():
        assert attributes[key] == value
    assert attributes["nom_process"] == settings.nom_process
    assert attributes["nom_voltage"] == settings.nom_voltage
    assert attributes["nom_temperature"] == settings.nom_temperature
    assert attributes["default_max_transition"] == settings.default_max_transition
    assert attributes["in_place_swap_mode"] == "match_footprint"
    assert attributes["default_fanout_load"] == 1
    assert "date" not in attributes

    operating = library.find("operating_conditions", settings.operating_conditions)[0].attributes
    assert operating == {"process": 1, "temperature": 25, "voltage": 0.7}
    assert attributes["default_operating_conditions"] == settings.operating_conditions
    assert not library.find("normalized_driver_waveform")

    templates = {group.names[0]: group for group in library.find("lu_table_template")}
    assert sorted(templates) == ["constraint_template_7x7", "delay_template_7x7"]
    for name, group in templates.items():
        template = settings.templates[name]
        assert [group.attributes["variable_1"], group.attributes["variable_2"]] == template.variables
        for k, index in enumerate(template.indices, start=1):
            assert [float(x) for x in group.complex_values(f"index_{k}")[0][0].split(",")] == index


# writer errors

def first_table(cell):
    return cell["pins"][2]["timing"][0]["tables"]["cell_fall"]


@pytest.mark.parametrize("garbage", [math.nan, math.inf, -math.inf])
def test_value_that_is_not_finite_fails(tmp_path, garbage):
    cell = flop()
    first_table(cell).values[3][4] = garbage
    with pytest.raises(ValueError, match=rf"{DFF}/QN timing CLK rising_edge table cell_fall row 3"):
        written(tmp_path, cell)
    assert not (tmp_path / "liberty" / "tt" / f"{DFF}.lib").exists()


def test_value_that_is_missing_fails(tmp_path):
    cell = flop()
    first_table(cell).values[3][4] = None
    with pytest.raises(ValueError, match=rf"{DFF}/QN timing CLK rising_edge table cell_fall row 3"):
        written(tmp_path, cell)


def test_constraint_value_that_is_not_finite_fails(tmp_path):
    cell = flop()
    cell["pins"][1]["timing"][1]["tables"]["fall_constraint"].values[0][0] = math.nan
    with pytest.raises(ValueError, match=rf"{DFF}/D timing CLK hold_rising table fall_constraint"):
        written(tmp_path, cell)


def test_missing_template_fails(tmp_path):
    cell = flop()
    cell["pins"][1]["timing"][0]["template"] = "nokit_template_7x7"
    with pytest.raises(ValueError, match=rf"{DFF}/D timing CLK setup_rising: template nokit_template_7x7"):
        written(tmp_path, cell)

    cell = flop()
    del cell["pins"][1]["timing"][0]["template"]
    with pytest.raises(ValueError, match=rf"{DFF}/D timing CLK setup_rising: template None"):
        written(tmp_path, cell)


@pytest.mark.parametrize("axis, index", [
    ("index_1", [5, 10, 20, 40, 40, 160, 320]),
    ("index_1", [5, 10, 20, 80, 40, 160, 320]),
    ("index_2", [0.72, 1.44, 2.88, 5.76, 11.52, 46.08, 23.04]),
    ("index_2", [0.72, 1.0000001, 1.0000002, 5.76, 11.52, 23.04, 46.08]),
])
def test_indices_not_strictly_increasing_fail(tmp_path, axis, index):
    cell = flop()
    setattr(first_table(cell), axis, index)
    with pytest.raises(ValueError, match=rf"{DFF}/QN timing CLK rising_edge table cell_fall {axis}: index is not strictly increasing"):
        written(tmp_path, cell)


def test_indices_just_increasing_pass(tmp_path):
    cell = flop()
    first_table(cell).index_2 = [0.72, 1.00001, 1.00002, 5.76, 11.52, 23.04, 46.08]
    tables = cell_tables(read_library(written(tmp_path, cell)), DFF)
    assert tables[("QN", "CLK", "rising_edge", "")]["cell_fall"].index_2[1:3] == [1.00001, 1.00002]


def test_row_of_wrong_length_fails(tmp_path):
    cell = flop()
    first_table(cell).values[6].pop()
    with pytest.raises(ValueError, match=rf"{DFF}/QN timing CLK rising_edge table cell_fall: row 6 has 6 values"):
        written(tmp_path, cell)


def test_unknown_table_name_fails(tmp_path):
    cell = flop()
    tables = cell["pins"][2]["timing"][0]["tables"]
    tables["cell_rsie"] = tables.pop("cell_rise")
    with pytest.raises(ValueError, match="unknown table cell_rsie"):
        written(tmp_path, cell)


def test_missing_unit_or_threshold_fails(tmp_path):
    settings = conventions()
    del settings.units["time_unit"]
    with pytest.raises(ValueError, match="no time_unit"):
        written(tmp_path, flop(), settings)

    settings = conventions()
    del settings.thresholds["slew_upper_threshold_pct_fall"]
    with pytest.raises(ValueError, match="no slew_upper_threshold_pct_fall"):
        written(tmp_path, flop(), settings)


def test_garbled_sequential_group_fails(tmp_path):
    cell = flop()
    cell["sequential"]["group"] = "flop"
    with pytest.raises(ValueError, match="neither ff nor latch"):
        written(tmp_path, cell)

    cell = flop()
    del cell["sequential"]["next_state"]
    with pytest.raises(ValueError, match="ff group has no next_state"):
        written(tmp_path, cell)


def test_one_cell_per_library(tmp_path):
    with pytest.raises(ValueError, match="one cell"):
        write_library(tmp_path / "two.lib", conventions(), [flop(), latch()], COMMAND)
    with pytest.raises(ValueError, match="one cell"):
        write_library(tmp_path / "none.lib", conventions(), [], COMMAND)


def test_missing_pg_pin_fails(tmp_path):
    cell = flop()
    del cell["pg_pins"]["VSS"]
    with pytest.raises(ValueError, match="primary_ground"):
        written(tmp_path, cell)


def test_missing_pin_capacitance_value_fails(tmp_path):
    cell = flop()
    cell["pins"][0]["capacitance"] = math.nan
    with pytest.raises(ValueError, match=rf"{DFF}/CLK capacitance"):
        written(tmp_path, cell)


# reader

def test_reader_takes_liberty_layouts():
    library = read_library(CASES / "liberty_layouts.lib")
    assert library.attributes["nom_voltage"] == 0.7
    tables = cell_tables(library, "LATCHx1")
    assert sorted(tables) == [
        ("CLK", "CLK", "min_pulse_width", ""), ("CLKB", "CLK", "min_pulse_width", ""),
        ("Q", "CLK", "rising_edge", "!D"), ("Q", "D", "combinational", ""),
    ]
    rising = tables[("Q", "CLK", "rising_edge", "!D")]
    assert rising["cell_rise"] == Table([5.0, 10.0], [1.0, 2.0, 4.0], [[10.0, 11.0, 13.0], [12.0, 13.5, 16.0]])
    assert rising["cell_fall"] == Table([6.0, 12.0], [1.0, 2.0, 4.0], [[9.0, 10.0, 12.0], [11.0, 12.0, 14.5]])
    assert "rise_transition" not in rising
    assert pin_attributes(library, "LATCHx1", "CLKB") == {"direction": "input", "clock": True, "capacitance": 0.5}

    cell = find_cell(library, "LATCHx1")
    statetable = cell.find("statetable")[0]
    assert statetable.names == ["CLK D", "IQ"]
    assert [" ".join(row.split()) for row in statetable.attributes["table"].split(",")] == ["H L : - : L", "H H : - : H", "L - : - : N"]
    pulse = cell.find("pin", "CLK")[0].find("timing")[0].groups[0].table
    assert (pulse.index_1, pulse.values) == ([5.0, 10.0, 20.0], [30.0, 31.5, 33.0])
    assert cell.find("pin", "Q")[0].find("timing")[0].groups[2].table == 7.5


@pytest.mark.parametrize("name, line, message", [
    ("liberty_unclosed_group.lib", 2, "group library (layouts) is not closed"),
    ("liberty_extra_brace.lib", 70, "'}' closes no group"),
    ("liberty_short_row.lib", 50, "row 0 of cell_rise table has 2 values"),
    ("liberty_short_second_row.lib", 51, "row 1 of cell_rise table has 2 values"),
    ("liberty_missing_row.lib", 50, "cell_rise table has 1 rows"),
    ("liberty_not_a_number.lib", 55, "holds 'ten', which is not a number"),
    ("liberty_capacitance_word.lib", 32, "capacitance value 'half' is not a number"),
])
def test_garbled_input_names_file_and_line(name, line, message):
    with pytest.raises(ValueError) as failure:
        read_library(CASES / name)
    assert str(failure.value).startswith(f"{CASES / name}:{line}: ")
    assert message in str(failure.value)


def test_garbled_written_text_names_file_and_line(tmp_path):
    path = written(tmp_path, flop())
    lines = path.read_text().splitlines()
    start = lines.index("          values ( \\")
    lines[start + 4] = lines[start + 4].replace(", ", ", x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=rf"^{re.escape(str(path))}:{start + 5}: values of rise_constraint table holds 'x"):
        read_library(path)

    lines = written(tmp_path, flop()).read_text().splitlines()
    lines[start + 6] = lines[start + 6].rsplit(",", 2)[0] + '", \\'
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=rf"^{re.escape(str(path))}:{start + 7}: row 5 of rise_constraint table has 6 values"):
        read_library(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_library(tmp_path / "absent.lib")


def test_missing_cell_or_pin_fails(tmp_path):
    library = read_library(written(tmp_path, flop()))
    with pytest.raises(ValueError, match="0 cells named nokit"):
        cell_tables(library, "nokit")
    with pytest.raises(ValueError, match="0 pins named Q"):
        pin_attributes(library, DFF, "Q")


def test_repeated_timing_key_fails(tmp_path):
    cell = flop()
    cell["pins"][1]["timing"][1]["timing_type"] = "setup_rising"
    library = read_library(written(tmp_path, cell))
    with pytest.raises(ValueError, match="repeats pin, related_pin, timing_type and when"):
        cell_tables(library, DFF)


def test_reader_takes_the_kit_library():
    path = Path(os.environ["FLOW_HOME"]) / "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
    library = read_library(path)
    assert library.attributes["time_unit"] == "1ps"
    tables = cell_tables(library, DFF)[("QN", "CLK", "rising_edge", "")]
    assert sorted(tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert all(len(table.values) == 7 and len(table.values[0]) == 7 for table in tables.values())


# group reader

def layouts(old="", new=""):
    text = (CASES / "liberty_layouts.lib").read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_group_read_stops_at_the_first_cell():
    library = read_group(layouts(), "layouts text", "library", stop="cell", typed=False)
    assert library.names == ["layouts"]
    assert library.attributes == {"delay_model": "table_lookup", "time_unit": "1ps", "nom_voltage": "0.7"}
    assert library.complex_values("voltage_map") == [["VDD", "0.7"], ["VSS", "0"]]
    assert [group.names for group in library.groups] == [["delay_2x3"], ["pulse_3"]]


def test_group_read_without_cells_needs_the_library_closed():
    header = layouts().split("  cell (")[0]
    assert read_group(header + "}\n", "layouts text", "library", stop="cell").attributes["nom_voltage"] == 0.7
    with pytest.raises(LibertyError, match=r"^layouts text:2: group library \(layouts\) is not closed"):
        read_group(header, "layouts text", "library", stop="cell")


def test_group_read_from_an_offset_counts_lines_from_the_file_start():
    text = layouts("    area : 0.2;", "    area : 0.2")
    cell = read_group(text, "layouts text", "cell", start=text.index("  cell (LATCHx1)"))
    assert (cell.names, cell.line, cell.lines["area"]) == (["LATCHx1"], 19, 20)
    assert cell.attributes["area"] == 0.2
    assert cell.find("pin", "Q")[0].find("timing")[0].attributes["when"] == "!D"


def test_group_read_keeps_a_string_over_two_lines():
    text = layouts('time_unit : "1ps";', 'comment : "first\n  second";\n  time_unit : "1ps";')
    library = read_group(text, "layouts text", "library", stop="cell")
    assert library.attributes["comment"] == "first\n  second"
    assert library.lines["time_unit"] == 6


@pytest.mark.parametrize("old, new, options, message", [
    ("", "", {"strict": True}, "9: 'lu_table_template' found where ';' after nom_voltage was expected"),
    ('time_unit : "1ps";', "time_unit : 1 ps;", {"strict": True}, "4: 'ps' found where ';' after time_unit was expected"),
    ("voltage_map (VSS, 0);", "voltage_map (VSS, 0)", {"strict": True}, "8: 'nom_voltage' found where ';' after voltage_map was expected"),
    ("voltage_map (VSS, 0);", "voltage_map (VSS 0);", {}, "7: expected ',' or ')' in the arguments of voltage_map, found '0'"),
    ("voltage_map (VSS, 0);", "voltage_map (VSS, 0,);", {}, "7: ')' found in the arguments of voltage_map"),
    ("nom_voltage : 0.7", "nom_voltage 0.7", {}, "8: statement nom_voltage is neither an attribute nor a group"),
    ("nom_voltage : 0.7", "nom_voltage : 0.7;\n  nom_voltage : 0.75;", {}, "9: nom_voltage is set twice in library (layouts)"),
    ("nom_voltage : 0.7", "nom_voltage : high", {}, "8: nom_voltage value 'high' is not a number"),
    ("  }\n  cell (", "  cell (", {}, "18: cell group opens inside lu_table_template (pulse_3) (unbalanced braces)"),
    ("  lu_table_template (pulse_3)", "  }\n  lu_table_template (pulse_3)", {}, "16: text 'lu_table_template' after the library group closes (unbalanced braces)"),
    ("library (layouts) {", "cell (layouts) {", {}, "2: expected a library group"),
])
def test_garbled_group_read_names_source_and_line(old, new, options, message):
    with pytest.raises(LibertyError) as failure:
        read_group(layouts(old, new), "layouts text", "library", stop="cell", **options)
    assert str(failure.value) == f"layouts text:{message}"


@pytest.mark.parametrize("text", ["", "/* only a comment */\n"])
def test_group_read_of_missing_text_fails(text):
    with pytest.raises(LibertyError, match="^layouts text:1: file ends where an attribute or group name was expected"):
        read_group(text, "layouts text", "library", stop="cell")


# other readers

def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH"
    return found


def complaints(output, words):
    return [line for line in output.splitlines() if any(word in line for word in words)]


def opensta(tmp_path, path, cell):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"found [get_name [get_lib_cells */{cell}]]\"\n")
    run = subprocess.run(
        [tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True, text=True, timeout=120, cwd=tmp_path,
    )
    return run, run.stdout + run.stderr


def yosys(tmp_path, path):
    run = subprocess.run(
        [tool("yosys"), "-p", f"read_liberty -lib {path}"],
        capture_output=True, text=True, timeout=120, cwd=tmp_path,
    )
    return run, run.stdout + run.stderr


@pytest.mark.parametrize("sample", sorted(SAMPLES))
def test_opensta_reads_written_library(tmp_path, sample):
    cell = SAMPLES[sample]()
    run, output = opensta(tmp_path, written(tmp_path, cell), cell["name"])
    assert run.returncode == 0, output
    assert complaints(output, ["Warning", "Error"]) == [], output
    assert f"found {cell['name']}" in output, output


def test_opensta_check_sees_a_warning(tmp_path):
    path = written(tmp_path, flop())
    path.write_text(path.read_text().replace('clocked_on : "CLK"', 'clocked_on : "CLKX"'))
    run, output = opensta(tmp_path, path, DFF)
    assert complaints(output, ["Warning", "Error"]), output


@pytest.mark.parametrize("sample", sorted(SAMPLES))
def test_yosys_reads_written_library(tmp_path, sample):
    run, output = yosys(tmp_path, written(tmp_path, SAMPLES[sample]()))
    assert run.returncode == 0, output
    assert complaints(output, ["Warning:", "ERROR:"]) == [], output
    assert "Imported 1 cell types from liberty file." in output, output


def test_yosys_check_sees_an_error(tmp_path):
    path = written(tmp_path, flop())
    path.write_text(path.read_text().rsplit("}", 1)[0])
    run, output = yosys(tmp_path, path)
    assert run.returncode != 0
    assert complaints(output, ["Warning:", "ERROR:"]), output
