import copy
import re
from pathlib import Path

import pytest

from intime7 import conventions
from intime7.conventions import ConventionsError, read_header
from intime7.kit import KitError
from intime7.tables import Template

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "header_good.lib"

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

KIT_CORNERS = {
    "tt": (0.70, 25.0, "PVT_0P7V_25C"),
    "ff": (0.77, 0.0, "PVT_0P77V_0C"),
    "ss": (0.63, 100.0, "PVT_0P63V_100C"),
}

LOAD_RANGES = {
    "DFFHQNx1_ASAP7_75t_R": (0.72, 46.08),
    "DHLx1_ASAP7_75t_R": (0.72, 46.08),
    "DFFASRHQNx1_ASAP7_75t_R": (0.72, 46.08),
    "ICGx2_ASAP7_75t_R": (1.44, 92.16),
    "SDFHx2_ASAP7_75t_R": (1.44, 92.16),
    "DFFLQx4_ASAP7_75t_R": (2.88, 184.32),
}


def variant(tmp_path, old, new, count=1, flags=re.M | re.S):
    text, made = re.subn(old, new, GOOD.read_text(), count=count, flags=flags)
    assert made == count, f"{old!r} not found in {GOOD.name}"
    path = tmp_path / "header_variant.lib"
    path.write_text(text)
    return path


def without_group(tmp_path, head):
    return variant(tmp_path, rf"^  {re.escape(head)} \{{.*?^  \}}\n", "")


# kit corners
@pytest.mark.parametrize("name", sorted(KIT_CORNERS))
def test_kit_corner_values(name):
    voltage, temperature, condition = KIT_CORNERS[name]
    kit = conventions.corner(name)
    assert kit.corner == name
    assert kit.library_name == f"asap7sc7p5t_SEQ_RVT_{name.upper()}_nldm_220123"
    assert (kit.nom_process, kit.nom_voltage, kit.nom_temperature) == (1.0, voltage, temperature)
    assert kit.operating_conditions == condition
    assert kit.voltage_map == {"VDD": voltage, "VSS": 0.0, "GND": 0.0}
    assert kit.units == {
        "time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1pW",
        "pulling_resistance_unit": "1kohm", "capacitive_load_unit": (1.0, "ff"),
    }
    assert kit.thresholds == {
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
        "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
        "slew_derate_from_library": 1.0,
    }
    assert kit.default_max_transition == 320.0
    assert kit.templates["delay_template_7x7"] == Template(
        "delay_template_7x7", ["input_net_transition", "total_output_net_capacitance"], [SLEWS, LOADS])
    assert kit.templates["constraint_template_7x7"] == Template(
        "constraint_template_7x7", ["constrained_pin_transition", "related_pin_transition"], [SLEWS, SLEWS])
    assert set(kit.templates) == {"delay_template_7x7", "constraint_template_7x7", "mpw_constraint_template_7x7"}
    assert kit.attributes["delay_model"] == "table_lookup"
    assert kit.attributes["in_place_swap_mode"] == "match_footprint"
    assert kit.attributes["default_fanout_load"] == "1"
    assert not any("waveform" in key for key in kit.attributes)


def test_kit_corners_agree():
    conventions.check_corners()


def test_corner_template_difference_fails(monkeypatch):
    changed = copy.deepcopy(conventions.corner("ff"))
    changed.templates["constraint_template_7x7"].indices[1][-1] = 321.0
    monkeypatch.setitem(conventions._CORNERS, "ff", changed)
    with pytest.raises(ConventionsError, match="template constraint_template_7x7 differs"):
        conventions.check_corners()


def test_unknown_corner_fails():
    with pytest.raises(ConventionsError, match="nokit"):
        conventions.corner("nokit")


def test_missing_kit_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(conventions, "_CORNERS", {})
    with pytest.raises(ConventionsError, match="asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib is missing"):
        conventions.corner("ss")


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    monkeypatch.setattr(conventions, "_CORNERS", {})
    with pytest.raises(KitError, match="FLOW_HOME is not set"):
        conventions.corner("tt")


# load index
@pytest.mark.parametrize("name", sorted(KIT_CORNERS))
@pytest.mark.parametrize("cell", sorted(LOAD_RANGES))
def test_kit_load_range(cell, name):
    first, last = LOAD_RANGES[cell]
    loads = conventions.load_index(cell, name)
    assert len(loads) == 7
    assert loads[0] == pytest.approx(first, rel=1e-12)
    assert loads[-1] == pytest.approx(last, rel=1e-12)
    assert conventions.max_capacitance(cell, name) == loads[-1]


def test_nokit_cell_fails():
    with pytest.raises(ConventionsError, match="nokitx1_ASAP7_75t_R"):
        conventions.load_index("nokitx1_ASAP7_75t_R", "tt")


# hand-written headers
def test_good_header():
    case = read_header(GOOD, "tt")
    assert case.library_name == "intime7_case_good"
    assert (case.nom_process, case.nom_voltage, case.nom_temperature) == (1.0, 0.75, 40.0)
    assert case.operating_conditions == "PVT_0P75V_40C"
    assert case.units["capacitive_load_unit"] == (1.0, "pf")
    assert case.units["time_unit"] == "1ns" and case.units["leakage_power_unit"] == "1nW"
    assert case.thresholds["input_threshold_pct_rise"] == 55.0
    assert case.thresholds["input_threshold_pct_fall"] == 45.0
    assert case.thresholds["output_threshold_pct_rise"] == 52.0
    assert case.thresholds["output_threshold_pct_fall"] == 48.0
    assert case.thresholds["slew_lower_threshold_pct_rise"] == 10.0
    assert case.thresholds["slew_lower_threshold_pct_fall"] == 20.0
    assert case.thresholds["slew_upper_threshold_pct_rise"] == 90.0
    assert case.thresholds["slew_upper_threshold_pct_fall"] == 80.0
    assert case.thresholds["slew_derate_from_library"] == 0.5
    assert case.voltage_map == {"VDD": 0.75, "VSS": 0.0}
    assert case.default_max_transition == 0.64
    assert set(case.templates) == {"constraint_template_7x7", "delay_template_7x7", "mpw_constraint_template_7x7", "pulse_template_3"}
    assert case.templates["mpw_constraint_template_7x7"].indices == [[0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32]]
    assert case.templates["pulse_template_3"] == Template("pulse_template_3", ["constrained_pin_transition"], [[0.01, 0.1, 1.0]])
    assert case.attributes == {
        "delay_model": "table_lookup", "default_fanout_load": "2", "in_place_swap_mode": "match_footprint",
        "default_operating_conditions": "PVT_0P75V_40C",
    }


def test_good_header_load_index_in_femtofarads():
    case = read_header(GOOD, "tt")
    assert conventions.cell_load_index(case, "intime7_case_x2") == pytest.approx([2.0, 4.0], rel=1e-12)
    with pytest.raises(ConventionsError, match="nokit_case_x2"):
        conventions.cell_load_index(case, "nokit_case_x2")


def test_load_index_just_ascending_passes(tmp_path):
    path = variant(tmp_path, r'index_2 \("0.002, 0.004"\)', 'index_2 ("0.002, 0.0020001")')
    assert conventions.cell_load_index(read_header(path, "tt"), "intime7_case_x2") == pytest.approx([2.0, 2.0001], rel=1e-12)


@pytest.mark.parametrize("loads", ["0.004, 0.002", "0.002, 0.002"])
def test_load_index_out_of_order_fails(tmp_path, loads):
    path = variant(tmp_path, r'index_2 \("0.002, 0.004"\)', f'index_2 ("{loads}")')
    with pytest.raises(ConventionsError, match="index_2 of cell intime7_case_x2 is not in ascending order"):
        conventions.cell_load_index(read_header(path, "tt"), "intime7_case_x2")


def test_garbled_cell_fails(tmp_path):
    path = variant(tmp_path, r'index_2 \("0.002, 0.004"\)', 'index_2 ("0.002, 0.004"')
    with pytest.raises(ConventionsError, match=r"header_variant.lib line \d+: expected ',' or '\)' in the arguments of index_2"):
        conventions.cell_load_index(read_header(path, "tt"), "intime7_case_x2")


def test_missing_header_file_fails():
    with pytest.raises(ConventionsError, match="header_absent.lib is missing"):
        read_header(CASES / "header_absent.lib", "tt")


def test_garbled_header_fails():
    with pytest.raises(ConventionsError, match=r"header_garbled.lib line 20: statement nom_voltage is neither"):
        read_header(CASES / "header_garbled.lib", "tt")


def test_header_missing_template_fails():
    with pytest.raises(ConventionsError, match="header_no_delay_template.lib: header lacks lu_table_template delay_template_7x7"):
        read_header(CASES / "header_no_delay_template.lib", "tt")


def test_header_missing_threshold_fails():
    with pytest.raises(ConventionsError, match="header_no_threshold.lib: header lacks slew_upper_threshold_pct_rise"):
        read_header(CASES / "header_no_threshold.lib", "tt")


def test_unbalanced_header_fails():
    with pytest.raises(ConventionsError, match=r"header_unbalanced.lib line \d+: cell group opens inside lu_table_template \(constraint_template_7x7\) \(unbalanced braces\)"):
        read_header(CASES / "header_unbalanced.lib", "tt")


def test_extra_brace_fails(tmp_path):
    path = variant(tmp_path, r"^  default_operating_conditions", "  }\n  default_operating_conditions")
    with pytest.raises(ConventionsError, match="unbalanced braces"):
        read_header(path, "tt")


@pytest.mark.parametrize("name", [
    *conventions.UNITS, *conventions.THRESHOLDS, *conventions.NOMINALS, "default_max_transition",
])
def test_header_missing_attribute_fails(tmp_path, name):
    path = variant(tmp_path, rf"^  {name} : [^\n]*\n", "")
    with pytest.raises(ConventionsError, match=rf"header lacks {name}$"):
        read_header(path, "tt")


@pytest.mark.parametrize("line, message", [
    ("capacitive_load_unit (1,pf);", "header lacks capacitive_load_unit"),
    ("voltage_map (VDD, 0.75);", "header lacks voltage_map of VDD"),
])
def test_header_missing_complex_attribute_fails(tmp_path, line, message):
    path = variant(tmp_path, rf"^  {re.escape(line)}\n", "")
    with pytest.raises(ConventionsError, match=message):
        read_header(path, "tt")


@pytest.mark.parametrize("head, message", [
    ("operating_conditions (PVT_0P75V_40C)", "0 operating_conditions groups"),
    ("lu_table_template (constraint_template_7x7)", "header lacks lu_table_template constraint_template_7x7"),
    ("lu_table_template (mpw_constraint_template_7x7)", "header lacks lu_table_template mpw_constraint_template_7x7"),
])
def test_header_missing_group_fails(tmp_path, head, message):
    with pytest.raises(ConventionsError, match=message):
        read_header(without_group(tmp_path, head), "tt")


@pytest.mark.parametrize("old, new, message", [
    (r"nom_voltage : 0.75;", "nom_voltage : high;", "nom_voltage is 'high', not a number"),
    (r"slew_derate_from_library : 0.5;", "slew_derate_from_library : 0.5x;", "slew_derate_from_library is '0.5x'"),
    (r'index_1 \("0.01, 0.1, 1"\)', 'index_1 ("0.01, ten, 1")', "index_1 of lu_table_template pulse_template_3 is 'ten'"),
    (r"capacitive_load_unit \(1,pf\)", "capacitive_load_unit (one,pf)", "capacitive_load_unit is 'one'"),
    (r"voltage_map \(VDD, 0.75\)", "voltage_map (VDD, 0.75V)", "voltage_map VDD is '0.75V'"),
])
def test_header_non_number_fails(tmp_path, old, new, message):
    with pytest.raises(ConventionsError, match=re.escape(message)):
        read_header(variant(tmp_path, old, new), "tt")


@pytest.mark.parametrize("old, new", [
    (r"time_unit : \"1ns\";", 'time_unit : "1ns"'),
    (r"time_unit : \"1ns\";", 'time_unit : ;'),
    (r"time_unit : \"1ns\";", 'time_unit : "1ns;'),
    (r"voltage_map \(VSS, 0\);", "voltage_map (VSS 0);"),
    (r"voltage_map \(VSS, 0\);", "voltage_map (VSS, 0;"),
    (r"/\* hand-written", "/* hand-written */ */"),
    (r"^  comment : ", "  comment :: "),
])
def test_header_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(ConventionsError, match=r"header_variant.lib line \d+: "):
        read_header(variant(tmp_path, old, new), "tt")


@pytest.mark.parametrize("name, inside, past", [
    ("voltage", "0.75", "0.751"),
    ("temperature", "40", "40.01"),
])
def test_operating_conditions_must_match_nominal(tmp_path, name, inside, past):
    read_header(variant(tmp_path, rf"^    {name} : [^;]*;", f"    {name} : {inside};"), "tt")
    with pytest.raises(ConventionsError, match=rf"operating_conditions \(PVT_0P75V_40C\) has {name} {past}"):
        read_header(variant(tmp_path, rf"^    {name} : [^;]*;", f"    {name} : {past};"), "tt")


def test_two_operating_conditions_fail(tmp_path):
    path = variant(tmp_path, r"^  default_operating_conditions", "  operating_conditions (spare) {\n    voltage : 0.75;\n  }\n  default_operating_conditions")
    with pytest.raises(ConventionsError, match="2 operating_conditions groups"):
        read_header(path, "tt")


def test_vdd_must_match_nominal_voltage(tmp_path):
    with pytest.raises(ConventionsError, match="voltage_map of VDD is 0.7, nom_voltage is 0.75"):
        read_header(variant(tmp_path, r"voltage_map \(VDD, 0.75\)", "voltage_map (VDD, 0.7)"), "tt")


def test_repeated_attribute_fails(tmp_path):
    path = variant(tmp_path, r"^  nom_voltage : 0.75;\n", "  nom_voltage : 0.75;\n  nom_voltage : 0.7;\n")
    with pytest.raises(ConventionsError, match="nom_voltage is set twice"):
        read_header(path, "tt")


@pytest.mark.parametrize("old, new, message", [
    (r'index_2 \("0.001, 0.002', 'index_2 ("0.002, 0.001', "index_2 of lu_table_template delay_template_7x7 is not in ascending order"),
    (r'index_2 \("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064"\);\n', "", "delay_template_7x7 has ['index_1'] for 2 variables"),
])
def test_bad_template_fails(tmp_path, old, new, message):
    with pytest.raises(ConventionsError, match=re.escape(message)):
        read_header(variant(tmp_path, old, new), "tt")
