import re
from dataclasses import dataclass, field
from pathlib import Path

from intime7.kit import flow_home
from intime7.tables import Template
from intime7.views.liberty import LibertyError, read_group

HEADER = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_{process}_nldm_220123.lib"
CORNERS = {"tt": "TT", "ff": "FF", "ss": "SS"}

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NOMINALS = ("nom_process", "nom_voltage", "nom_temperature")
REQUIRED_TEMPLATES = ("delay_template_7x7", "constraint_template_7x7", "mpw_constraint_template_7x7")
LOAD_VARIABLE = "total_output_net_capacitance"
CAPACITANCE_SCALE = {"ff": 1.0, "pf": 1e3}

# the kit's provenance lines describe its own run, so they are not carried into our views
PROVENANCE = ("comment", "date", "revision")


class ConventionsError(Exception):
    pass


@dataclass
class Conventions:
    corner: str
    library_path: str
    library_name: str
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: str
    units: dict
    thresholds: dict
    voltage_map: dict
    templates: dict
    default_max_transition: float
    attributes: dict = field(default_factory=dict)


def parse(text, path, kind, **options):
    try:
        return read_group(text, str(path), kind, **options)
    except LibertyError as error:
        raise ConventionsError(f"{error.source} line {error.line}: {error.message}") from None


# values
def number(text, what, path):
    try:
        return float(text)
    except ValueError:
        raise ConventionsError(f"{path}: {what} is {text!r}, not a number") from None


def index(text, what, path):
    values = [number(item.strip(), what, path) for item in text.split(",")]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ConventionsError(f"{path}: {what} is not in ascending order: {text}")
    return values


def take_one(found, name, path, where="header"):
    if name not in found:
        raise ConventionsError(f"{path}: {where} lacks {name}")
    return found.pop(name)


def read_template(group, path):
    if len(group.names) != 1:
        raise ConventionsError(f"{path} line {group.line}: lu_table_template needs one name, has {group.names}")
    name = group.names[0]
    found = dict(group.attributes)
    variables = []
    while f"variable_{len(variables) + 1}" in found:
        variables.append(found.pop(f"variable_{len(variables) + 1}"))
    if found or not variables:
        raise ConventionsError(f"{path} line {group.line}: lu_table_template {name} has variables {variables} and stray {sorted(found)}")
    indices = {}
    for entry in group.complex:
        if entry.name in indices or len(entry.values) != 1:
            raise ConventionsError(f"{path} line {entry.line}: {entry.name} of lu_table_template {name} is repeated or not one string")
        indices[entry.name] = index(entry.values[0], f"{entry.name} of lu_table_template {name}", path)
    wanted = [f"index_{position}" for position in range(1, len(variables) + 1)]
    if sorted(indices) != wanted:
        raise ConventionsError(f"{path}: lu_table_template {name} has {sorted(indices)} for {len(variables)} variables")
    return Template(name, variables, [indices[kind] for kind in wanted])


def read_header(path, corner):
    path = Path(path)
    if not path.is_file():
        raise ConventionsError(f"kit library {path} is missing")
    # the kit files are large, so the reading stops at the first cell
    library = parse(path.read_text(), path, "library", stop="cell", strict=True, typed=False)
    if len(library.names) != 1:
        raise ConventionsError(f"{path}: library group needs one name, has {library.names}")
    found = dict(library.attributes)
    for name in PROVENANCE:
        found.pop(name, None)

    # nominal point and operating conditions
    nominal = {name: number(take_one(found, name, path), name, path) for name in NOMINALS}
    conditions = library.find("operating_conditions")
    if len(conditions) != 1:
        raise ConventionsError(f"{path}: header has {len(conditions)} operating_conditions groups, needs one")
    condition = conditions[0]
    settings = dict(condition.attributes)
    where = f"operating_conditions ({', '.join(condition.names)})"
    for name in ("voltage", "temperature"):
        value = number(take_one(settings, name, path, where), f"{where} {name}", path)
        if value != nominal[f"nom_{name}"]:
            raise ConventionsError(f"{path}: {where} has {name} {value}, nom_{name} is {nominal[f'nom_{name}']}")

    units = {name: take_one(found, name, path) for name in UNITS}
    thresholds = {name: number(take_one(found, name, path), name, path) for name in THRESHOLDS}
    maximum = number(take_one(found, "default_max_transition", path), "default_max_transition", path)

    # complex attributes
    voltage_map = {}
    for entry in library.complex:
        name, args, line = entry.name, entry.values, entry.line
        if name == "capacitive_load_unit":
            if len(args) != 2 or "capacitive_load_unit" in units:
                raise ConventionsError(f"{path} line {line}: capacitive_load_unit needs one pair of arguments, has {args}")
            units[name] = (number(args[0], name, path), args[1])
        elif name == "voltage_map":
            if len(args) != 2 or args[0] in voltage_map:
                raise ConventionsError(f"{path} line {line}: voltage_map needs one rail and one voltage, has {args}")
            voltage_map[args[0]] = number(args[1], f"voltage_map {args[0]}", path)
    if "capacitive_load_unit" not in units:
        raise ConventionsError(f"{path}: header lacks capacitive_load_unit")
    if "VDD" not in voltage_map:
        raise ConventionsError(f"{path}: header lacks voltage_map of VDD")
    if voltage_map["VDD"] != nominal["nom_voltage"]:
        raise ConventionsError(f"{path}: voltage_map of VDD is {voltage_map['VDD']}, nom_voltage is {nominal['nom_voltage']}")

    # templates, leaving out the driver waveform and its template since inputs are ramps
    templates = {}
    for group in library.find("lu_table_template"):
        template = read_template(group, path)
        if "normalized_voltage" in template.variables:
            continue
        if template.name in templates:
            raise ConventionsError(f"{path}: lu_table_template {template.name} appears twice")
        templates[template.name] = template
    for name in REQUIRED_TEMPLATES:
        if name not in templates:
            raise ConventionsError(f"{path}: header lacks lu_table_template {name}")

    return Conventions(
        corner=corner,
        library_path=str(path),
        library_name=library.names[0],
        nom_process=nominal["nom_process"],
        nom_voltage=nominal["nom_voltage"],
        nom_temperature=nominal["nom_temperature"],
        operating_conditions=condition.names[0],
        units=units,
        thresholds=thresholds,
        voltage_map=voltage_map,
        templates=templates,
        default_max_transition=maximum,
        attributes=found,
    )


# kit corners
_CORNERS = {}


def library_path(name):
    if name not in CORNERS:
        raise ConventionsError(f"corner {name!r} is not one of {', '.join(CORNERS)}")
    return flow_home() / HEADER.format(process=CORNERS[name])


def corner(name):
    if name not in _CORNERS:
        _CORNERS[name] = read_header(library_path(name), name)
    return _CORNERS[name]


def check_corners():
    first, *others = [corner(name) for name in CORNERS]
    for other in others:
        for name in sorted(set(first.templates) | set(other.templates)):
            if first.templates.get(name) != other.templates.get(name):
                raise ConventionsError(f"template {name} differs between corners {first.corner} and {other.corner}")
        for what in ("units", "thresholds"):
            if getattr(first, what) != getattr(other, what):
                raise ConventionsError(f"{what} differ between corners {first.corner} and {other.corner}")


# cell load index
def find_group(group, kind):
    for inner in group.groups:
        found = inner if inner.kind == kind else find_group(inner, kind)
        if found is not None:
            return found
    return None


def cell_load_index(conventions, cell):
    path = Path(conventions.library_path)
    text = path.read_text()
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.M)
    if not match:
        raise ConventionsError(f"cell {cell} is not in the kit library {path}")
    # some kit cells end an attribute at the line break without a semicolon, so cells are not read strictly
    group = parse(text, path, "cell", start=match.start(), typed=False)
    table = find_group(group, "cell_rise")
    if table is None:
        raise ConventionsError(f"cell {cell} has no cell_rise table in {path}")

    template = conventions.templates.get(table.names[0] if table.names else None)
    if template is None or template.variables[1:2] != [LOAD_VARIABLE]:
        raise ConventionsError(f"cell {cell}: first cell_rise table uses template {table.names}, whose index_2 is not {LOAD_VARIABLE}")
    indices = table.complex_values("index_2")
    if len(indices) != 1 or len(indices[0]) != 1:
        raise ConventionsError(f"cell {cell}: first cell_rise table in {path} needs one index_2 string")

    value, unit = conventions.units["capacitive_load_unit"]
    if unit.lower() not in CAPACITANCE_SCALE:
        raise ConventionsError(f"{path}: capacitive_load_unit {unit} is not ff or pf")
    scale = value * CAPACITANCE_SCALE[unit.lower()]
    return [load * scale for load in index(indices[0][0], f"index_2 of cell {cell}", path)]


def load_index(cell, corner_name):
    return cell_load_index(corner(corner_name), cell)


def max_capacitance(cell, corner_name):
    return load_index(cell, corner_name)[-1]
