import re
from dataclasses import dataclass, field
from pathlib import Path

from intime7.kit import flow_home
from intime7.tables import Template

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
REQUIRED_TEMPLATES = ("delay_template_7x7", "constraint_template_7x7")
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


@dataclass
class Group:
    kind: str
    args: list
    line: int
    simple: list = field(default_factory=list)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)


# liberty tokenizer
SPACE = re.compile(r"(?:\s|\\[ \t]*\r?\n|/\*.*?\*/)*", re.S)
TOKEN = re.compile(r'"(?:[^"\\\n]|\\.)*"|[(){}:;,]|(?:[^\s(){}:;,"\\/]|/(?!\*))+', re.S)
PUNCTUATION = set("(){}:;,")


class Reader:
    def __init__(self, text, path, start=0, lenient=False):
        self.text, self.path, self.position = text, path, start
        self.token, self.at, self.lenient = None, start, lenient
        self.line = text.count("\n", 0, start) + 1
        self.advance()

    def advance(self):
        self.previous = self.position
        self.position = SPACE.match(self.text, self.position).end()
        self.line += self.text.count("\n", self.at, self.position)
        self.at = self.position
        if self.position >= len(self.text):
            self.token = None
            return
        match = TOKEN.match(self.text, self.position)
        if not match:
            raise self.error(f"cannot read {self.text[self.position:self.position + 20]!r}")
        self.token, self.position = match[0], match.end()

    def new_line(self):
        return "\n" in self.text[self.previous:self.at]

    def error(self, message):
        return ConventionsError(f"{self.path} line {self.line}: {message}")

    def take(self, expected=None):
        token = self.token
        if token is None:
            raise self.error(f"file ends where {expected or 'a statement'} is due (unbalanced braces)")
        if expected is not None and token != expected:
            raise self.error(f"expected {expected!r}, found {token!r}")
        self.advance()
        return token

    def word(self, after):
        token = self.take()
        if token in PUNCTUATION:
            raise self.error(f"expected a name or value after {after}, found {token!r}")
        return token.strip('"')


def read_args(reader, name):
    reader.take("(")
    args = []
    while reader.token != ")":
        args.append(reader.word(f"{name} ("))
        if reader.token == ",":
            reader.take(",")
        elif reader.token != ")":
            raise reader.error(f"expected ',' or ')' in the arguments of {name}, found {reader.token!r}")
    reader.take(")")
    return args


def read_body(reader, group, stop=None):
    # returns the name of the statement it stopped before, or None once the group closes
    while True:
        if reader.token is None:
            raise reader.error(f"file ends inside {group.kind} ({', '.join(group.args)}) (unbalanced braces)")
        if reader.token == "}":
            reader.take("}")
            return None
        line = reader.line
        name = reader.word(f"{group.kind} group")
        if name == stop:
            return name
        if reader.token == ":":
            reader.take(":")
            group.simple.append((name, reader.word(f"{name} :"), line))
            if not (reader.lenient and reader.token != ";" and reader.new_line()):
                reader.take(";")
        elif reader.token == "(":
            args = read_args(reader, name)
            if reader.token == "{":
                reader.take("{")
                inner = Group(name, args, line)
                if read_body(reader, inner, stop) is not None:
                    raise reader.error(f"{stop} group opens inside {name} ({', '.join(args)}) (unbalanced braces)")
                group.groups.append(inner)
            else:
                reader.take(";")
                group.complex.append((name, args, line))
        else:
            raise reader.error(f"statement {name} is neither an attribute nor a group")


def read_group(reader, kind, stop=None):
    line = reader.line
    name = reader.word("top level")
    if name != kind:
        raise reader.error(f"expected a {kind} group, found {name!r}")
    group = Group(kind, read_args(reader, kind), line)
    reader.take("{")
    return group, read_body(reader, group, stop)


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


def unique_simple(group, path):
    found = {}
    for name, value, line in group.simple:
        if name in found:
            raise ConventionsError(f"{path} line {line}: {name} is set twice in {group.kind} ({', '.join(group.args)})")
        found[name] = value
    return found


def take_one(found, name, path, where="header"):
    if name not in found:
        raise ConventionsError(f"{path}: {where} lacks {name}")
    return found.pop(name)


def read_template(group, path):
    if len(group.args) != 1:
        raise ConventionsError(f"{path} line {group.line}: lu_table_template needs one name, has {group.args}")
    name = group.args[0]
    found = unique_simple(group, path)
    variables = []
    while f"variable_{len(variables) + 1}" in found:
        variables.append(found.pop(f"variable_{len(variables) + 1}"))
    if found or not variables:
        raise ConventionsError(f"{path} line {group.line}: lu_table_template {name} has variables {variables} and stray {sorted(found)}")
    indices = {}
    for kind, args, line in group.complex:
        if kind in indices or len(args) != 1:
            raise ConventionsError(f"{path} line {line}: {kind} of lu_table_template {name} is repeated or not one string")
        indices[kind] = index(args[0], f"{kind} of lu_table_template {name}", path)
    wanted = [f"index_{position}" for position in range(1, len(variables) + 1)]
    if sorted(indices) != wanted:
        raise ConventionsError(f"{path}: lu_table_template {name} has {sorted(indices)} for {len(variables)} variables")
    return Template(name, variables, [indices[kind] for kind in wanted])


def read_header(path, corner):
    path = Path(path)
    if not path.is_file():
        raise ConventionsError(f"kit library {path} is missing")
    reader = Reader(path.read_text(), path)
    library, stopped = read_group(reader, "library", stop="cell")
    if stopped is None and reader.token is not None:
        raise reader.error(f"text {reader.token!r} after the library group closes (unbalanced braces)")
    if len(library.args) != 1:
        raise ConventionsError(f"{path}: library group needs one name, has {library.args}")
    found = unique_simple(library, path)
    for name in PROVENANCE:
        found.pop(name, None)

    # nominal point and operating conditions
    nominal = {name: number(take_one(found, name, path), name, path) for name in NOMINALS}
    conditions = [group for group in library.groups if group.kind == "operating_conditions"]
    if len(conditions) != 1:
        raise ConventionsError(f"{path}: header has {len(conditions)} operating_conditions groups, needs one")
    condition = conditions[0]
    settings = unique_simple(condition, path)
    where = f"operating_conditions ({', '.join(condition.args)})"
    for name in ("voltage", "temperature"):
        value = number(take_one(settings, name, path, where), f"{where} {name}", path)
        if value != nominal[f"nom_{name}"]:
            raise ConventionsError(f"{path}: {where} has {name} {value}, nom_{name} is {nominal[f'nom_{name}']}")

    units = {name: take_one(found, name, path) for name in UNITS}
    thresholds = {name: number(take_one(found, name, path), name, path) for name in THRESHOLDS}
    maximum = number(take_one(found, "default_max_transition", path), "default_max_transition", path)

    # complex attributes
    voltage_map = {}
    for name, args, line in library.complex:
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
    for group in library.groups:
        if group.kind != "lu_table_template":
            continue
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
        library_name=library.args[0],
        nom_process=nominal["nom_process"],
        nom_voltage=nominal["nom_voltage"],
        nom_temperature=nominal["nom_temperature"],
        operating_conditions=condition.args[0],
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
        if inner.kind == kind:
            return inner
        found = find_group(inner, kind)
        if found is not None:
            return found
    return None


def cell_load_index(conventions, cell):
    path = Path(conventions.library_path)
    text = path.read_text()
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.M)
    if not match:
        raise ConventionsError(f"cell {cell} is not in the kit library {path}")
    # some kit cells end a simple attribute at the line break without a semicolon, so cells are read leniently
    group, _ = read_group(Reader(text, path, match.start(), lenient=True), "cell")
    table = find_group(group, "cell_rise")
    if table is None:
        raise ConventionsError(f"cell {cell} has no cell_rise table in {path}")

    template = conventions.templates.get(table.args[0] if table.args else None)
    if template is None or template.variables[1:2] != [LOAD_VARIABLE]:
        raise ConventionsError(f"cell {cell}: first cell_rise table uses template {table.args}, whose index_2 is not {LOAD_VARIABLE}")
    indices = [args for kind, args, line in table.complex if kind == "index_2"]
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
