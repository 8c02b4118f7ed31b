import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

from intime7.tables import Table, Vector

DIGITS = 6
INDENT = "  "

UNIT_ORDER = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit", "capacitive_load_unit"]
REQUIRED_UNITS = ["time_unit", "voltage_unit", "current_unit", "capacitive_load_unit"]
REQUIRED_THRESHOLDS = [
    f"{kind}_threshold_pct_{edge}"
    for kind in ["input", "output", "slew_lower", "slew_upper"]
    for edge in ["rise", "fall"]
]

# the kit's revision, date and comment describe the kit file, not the written one
HEADER_SKIPPED = {"date", "revision", "comment"}
HEADER_WRITTEN = {
    "delay_model", "nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions",
    "default_max_transition", *UNIT_ORDER,
}

TABLE_NAMES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"}
SEQUENTIAL_KEYS = {
    "ff": ["clocked_on", "clocked_on_also", "next_state"],
    "latch": ["enable", "enable_also", "data_in"],
}
SEQUENTIAL_REQUIRED = {"ff": ["clocked_on", "next_state"], "latch": ["enable", "data_in"]}
SEQUENTIAL_COMMON = ["clear", "preset", "clear_preset_var1", "clear_preset_var2"]
PIN_FLAGS = ["clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin"]
PIN_STRINGS = ["function", "state_function", "internal_node"]
PIN_NUMBERS = ["capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"]
PIN_KEYS = {"name", "direction", "timing", *PIN_FLAGS, *PIN_STRINGS, *PIN_NUMBERS}
TIMING_KEYS = {"related_pin", "timing_sense", "timing_type", "when", "sdf_cond", "template", "tables"}
CELL_KEYS = {"name", "area", "sequential", "pg_pins", "pins", "clock_gating_integrated_cell", "statetable"}

# attributes whose value must read as a number
NUMERIC = {
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance",
    "max_transition", "default_max_transition", "nom_process", "nom_voltage", "nom_temperature",
    "process", "temperature", "voltage", "slew_derate_from_library", "default_fanout_load",
    "default_cell_leakage_power", "default_output_pin_cap", "default_input_pin_cap", "default_inout_pin_cap",
    *REQUIRED_THRESHOLDS,
}

WORD = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


# writer

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value} is not a finite number")
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def plain(value, where):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, numbers.Real):
        return number(value, where)
    text = str(value)
    if WORD.match(text) or is_number(text):
        return text
    return quoted(text, where)


def quoted(text, where):
    text = str(text)
    if '"' in text or "\n" in text:
        raise ValueError(f"{where}: {text!r} cannot be written as a Liberty string")
    return f'"{text}"'


def index_text(values, where):
    texts = [number(value, where) for value in values]
    if not texts:
        raise ValueError(f"{where}: empty index")
    rounded = [float(text) for text in texts]
    for lower, upper in zip(rounded, rounded[1:]):
        if not lower < upper:
            raise ValueError(f"{where}: index is not strictly increasing at {lower}, {upper}")
    return ", ".join(texts)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append(INDENT * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def simple(self, name, value):
        self.line(f"{name} : {value};")

    def text(self):
        return "\n".join(self.lines) + "\n"


def write_vector(out, name, table, template, where):
    if len(template.variables) != 1:
        raise ValueError(f"{where}: template {template.name} has {len(template.variables)} variables, a one-axis table has one")
    index_1 = index_text(table.index_1, f"{where} index_1")
    if len(table.values) != len(table.index_1):
        raise ValueError(f"{where}: {len(table.values)} values for {len(table.index_1)} index_1 values")
    row = ", ".join(number(value, f"{where} value {k}") for k, value in enumerate(table.values))

    out.open(f"{name} ({template.name})")
    out.line(f'index_1 ("{index_1}");')
    out.line("values ( \\")
    out.line(f'{INDENT}"{row}" \\')
    out.line(");")
    out.close()


def write_table(out, name, table, template, where):
    if name not in TABLE_NAMES:
        raise ValueError(f"{where}: unknown table {name}")
    if isinstance(table, Vector):
        return write_vector(out, name, table, template, where)
    if not isinstance(table, Table):
        raise ValueError(f"{where}: {name} is not a Table")
    if len(template.variables) != 2:
        raise ValueError(f"{where}: template {template.name} has {len(template.variables)} variables, tables here have two")
    index_1 = index_text(table.index_1, f"{where} index_1")
    index_2 = index_text(table.index_2, f"{where} index_2")
    if len(table.values) != len(table.index_1):
        raise ValueError(f"{where}: {len(table.values)} rows for {len(table.index_1)} index_1 values")
    rows = []
    for row_number, row in enumerate(table.values):
        if len(row) != len(table.index_2):
            raise ValueError(f"{where}: row {row_number} has {len(row)} values for {len(table.index_2)} index_2 values")
        rows.append(", ".join(number(value, f"{where} row {row_number}") for value in row))

    out.open(f"{name} ({template.name})")
    out.line(f'index_1 ("{index_1}");')
    out.line(f'index_2 ("{index_2}");')
    out.line("values ( \\")
    for k, row in enumerate(rows):
        tail = ", \\" if k < len(rows) - 1 else " \\"
        out.line(f'{INDENT}"{row}"{tail}')
    out.line(");")
    out.close()


def write_timing(out, timing, templates, where):
    unknown = set(timing) - TIMING_KEYS
    if unknown:
        raise ValueError(f"{where}: unknown timing keys {sorted(unknown)}")
    for key in ["related_pin", "template", "tables"]:
        if key not in timing:
            raise ValueError(f"{where}: timing has no {key}")
    where = f"{where} timing {timing['related_pin']} {timing.get('timing_type', 'combinational')}"
    if timing.get("when"):
        where += f" when {timing['when']}"
    template = templates.get(timing["template"])
    if template is None:
        raise ValueError(f"{where}: template {timing['template']} is not in the conventions")
    if not timing["tables"]:
        raise ValueError(f"{where}: no tables")

    out.open("timing ()")
    out.simple("related_pin", quoted(timing["related_pin"], where))
    for key in ["timing_sense", "timing_type"]:
        if key in timing:
            out.simple(key, plain(timing[key], where))
    for key in ["when", "sdf_cond"]:
        if key in timing:
            out.simple(key, quoted(timing[key], where))
    for name, table in timing["tables"].items():
        write_table(out, name, table, template, f"{where} table {name}")
    out.close()


def write_pin(out, pin, templates, power, ground, where):
    unknown = set(pin) - PIN_KEYS
    if unknown:
        raise ValueError(f"{where}: unknown pin keys {sorted(unknown)}")
    for key in ["name", "direction"]:
        if key not in pin:
            raise ValueError(f"{where}: pin has no {key}")

    out.open(f"pin ({pin['name']})")
    out.simple("direction", plain(pin["direction"], where))
    for key in PIN_FLAGS:
        if key in pin:
            out.simple(key, plain(bool(pin[key]), where))
    for key in PIN_STRINGS:
        if key in pin:
            out.simple(key, quoted(pin[key], where))
    if pin["direction"] != "internal":
        out.simple("related_power_pin", power)
        out.simple("related_ground_pin", ground)
    for key in PIN_NUMBERS:
        if key in pin:
            out.simple(key, number(pin[key], f"{where} {key}"))
    for timing in pin.get("timing", []):
        write_timing(out, timing, templates, where)
    out.close()


def write_sequential(out, sequential, where):
    group = sequential.get("group")
    if group not in SEQUENTIAL_KEYS:
        raise ValueError(f"{where}: sequential group {group!r} is neither ff nor latch")
    allowed = {"group", "variables", *SEQUENTIAL_KEYS[group], *SEQUENTIAL_COMMON}
    unknown = set(sequential) - allowed
    if unknown:
        raise ValueError(f"{where}: unknown {group} keys {sorted(unknown)}")
    for key in SEQUENTIAL_REQUIRED[group]:
        if key not in sequential:
            raise ValueError(f"{where}: {group} group has no {key}")
    variables = sequential.get("variables", [])
    if len(variables) != 2:
        raise ValueError(f"{where}: {group} group needs two state variables, got {variables}")

    out.open(f"{group} ({variables[0]}, {variables[1]})")
    for key in SEQUENTIAL_KEYS[group] + ["clear", "preset"]:
        if key in sequential:
            out.simple(key, quoted(sequential[key], where))
    for key in ["clear_preset_var1", "clear_preset_var2"]:
        if key in sequential:
            out.simple(key, plain(sequential[key], where))
    out.close()


def write_statetable(out, statetable, where):
    for key in ["inputs", "internal", "table"]:
        if key not in statetable:
            raise ValueError(f"{where}: statetable has no {key}")
    rows = [row.strip() for row in " ".join(statetable["table"].split()).split(",")]
    if not all(rows):
        raise ValueError(f"{where}: statetable has an empty row")

    out.open(f"statetable ({quoted(statetable['inputs'], where)}, {quoted(statetable['internal'], where)})")
    for k, row in enumerate(rows):
        lead = 'table : "' if k == 0 else " " * len('table : "')
        tail = ", \\" if k < len(rows) - 1 else '";'
        out.line(f"{lead}{row}{tail}")
    out.close()


def write_cell(out, cell, conventions):
    where = cell.get("name", "unnamed cell")
    unknown = set(cell) - CELL_KEYS
    if unknown:
        raise ValueError(f"{where}: unknown cell keys {sorted(unknown)}")
    for key in ["name", "area", "pg_pins", "pins"]:
        if key not in cell:
            raise ValueError(f"{where}: cell has no {key}")

    kinds = cell["pg_pins"]
    powers = [name for name, kind in kinds.items() if kind == "primary_power"]
    grounds = [name for name, kind in kinds.items() if kind == "primary_ground"]
    if len(powers) != 1 or len(grounds) != 1:
        raise ValueError(f"{where}: needs one primary_power and one primary_ground pg_pin, got {kinds}")
    for name in kinds:
        if name not in conventions.voltage_map:
            raise ValueError(f"{where}: pg_pin {name} has no voltage_map entry")

    out.open(f"cell ({cell['name']})")
    out.simple("area", number(cell["area"], f"{where} area"))
    if "clock_gating_integrated_cell" in cell:
        out.simple("clock_gating_integrated_cell", plain(cell["clock_gating_integrated_cell"], where))
    for name, kind in kinds.items():
        out.open(f"pg_pin ({name})")
        out.simple("voltage_name", name)
        out.simple("pg_type", plain(kind, where))
        out.close()
    if "sequential" in cell:
        write_sequential(out, cell["sequential"], where)
    if "statetable" in cell:
        write_statetable(out, cell["statetable"], where)
    for pin in cell["pins"]:
        write_pin(out, pin, conventions.templates, powers[0], grounds[0], f"{where}/{pin.get('name', 'unnamed pin')}")
    out.close()


def used_templates(cells, conventions):
    names = []
    for cell in cells:
        for pin in cell.get("pins", []):
            for timing in pin.get("timing", []):
                name = timing.get("template")
                if name not in conventions.templates:
                    raise ValueError(
                        f"{cell.get('name')}/{pin.get('name')} timing {timing.get('related_pin')} "
                        f"{timing.get('timing_type', 'combinational')}: template {name} is not in the conventions"
                    )
                if name not in names:
                    names.append(name)
    return sorted(names)


def write_header(out, conventions, template_names):
    where = f"conventions of {conventions.corner}"
    model = conventions.attributes.get("delay_model", "table_lookup")
    if model != "table_lookup":
        raise ValueError(f"{where}: delay_model {model} is not table_lookup")
    out.simple("delay_model", "table_lookup")

    # units
    for key in REQUIRED_UNITS:
        if key not in conventions.units:
            raise ValueError(f"{where}: no {key}")
    for key in UNIT_ORDER + sorted(set(conventions.units) - set(UNIT_ORDER)):
        if key not in conventions.units:
            continue
        value = conventions.units[key]
        if key == "capacitive_load_unit":
            scale, unit = value
            out.line(f"capacitive_load_unit ({number(scale, where)},{unit});")
        else:
            out.simple(key, quoted(value, where))

    for name, voltage in conventions.voltage_map.items():
        out.line(f"voltage_map ({name}, {number(voltage, f'{where} voltage_map {name}')});")

    for key in sorted(conventions.attributes):
        if key in HEADER_WRITTEN or key in HEADER_SKIPPED or key in conventions.thresholds:
            continue
        out.simple(key, plain(conventions.attributes[key], f"{where} {key}"))
    out.simple("default_max_transition", number(conventions.default_max_transition, f"{where} default_max_transition"))

    # thresholds
    for key in REQUIRED_THRESHOLDS:
        if key not in conventions.thresholds:
            raise ValueError(f"{where}: no {key}")
    for key in sorted(conventions.thresholds):
        out.simple(key, number(conventions.thresholds[key], f"{where} {key}"))

    # operating point
    out.simple("nom_process", number(conventions.nom_process, f"{where} nom_process"))
    out.simple("nom_temperature", number(conventions.nom_temperature, f"{where} nom_temperature"))
    out.simple("nom_voltage", number(conventions.nom_voltage, f"{where} nom_voltage"))
    out.open(f"operating_conditions ({conventions.operating_conditions})")
    out.simple("process", number(conventions.nom_process, where))
    out.simple("temperature", number(conventions.nom_temperature, where))
    out.simple("voltage", number(conventions.nom_voltage, where))
    out.close()
    out.simple("default_operating_conditions", conventions.operating_conditions)

    # templates
    for name in template_names:
        template = conventions.templates[name]
        if len(template.indices) != len(template.variables):
            raise ValueError(f"{where}: template {name} has {len(template.variables)} variables and {len(template.indices)} indices")
        out.open(f"lu_table_template ({name})")
        for k, variable in enumerate(template.variables, start=1):
            out.simple(f"variable_{k}", variable)
        for k, index in enumerate(template.indices, start=1):
            out.line(f'index_{k} ("{index_text(index, f"{where} template {name} index_{k}")}");')
        out.close()


def library_name(conventions, cells):
    if len(cells) != 1:
        raise ValueError(f"a library holds one cell here, got {len(cells)}")
    return f"{cells[0]['name']}_{conventions.corner}"


def write_library(path, conventions, cells, command):
    if "*/" in command or "\n" in command:
        raise ValueError(f"command {command!r} cannot go in a Liberty comment")
    name = library_name(conventions, cells)
    out = Writer()
    out.line(f"/* generated by intime7: {command}; do not edit */")
    out.open(f"library ({name})")
    write_header(out, conventions, used_templates(cells, conventions))
    for cell in cells:
        write_cell(out, cell, conventions)
    out.close()

    # the whole text is built before the file is opened, so a failed cell leaves no partial library
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(out.text())
    return path


# reader

@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Complex:
    name: str
    values: list
    line: int
    lines: list


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    table: object = None

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def complex_values(self, name):
        return [entry.values for entry in self.complex if entry.name == name]


PUNCTUATION = set("(){}:;,")


class LibertyError(ValueError):
    def __init__(self, source, line, message):
        super().__init__(f"{source}:{line}: {message}")
        self.source, self.line, self.message = source, line, message


def tokenize(text, source, start=0):
    i, line, size = start, text.count("\n", 0, start) + 1, len(text)
    while i < size:
        char = text[i]
        if char == "\n":
            line += 1
            i += 1
        elif char.isspace():
            i += 1
        elif char == "\\" and text[i + 1:i + 2] in ("\n", "\r"):
            i += 1
        elif text.startswith("/*", i):
            end = text.find("*/", i + 2)
            if end < 0:
                raise LibertyError(source, line, "comment is not closed")
            line += text.count("\n", i, end)
            i = end + 2
        elif text.startswith("//", i):
            end = text.find("\n", i)
            i = size if end < 0 else end
        elif char == '"':
            start_line = line
            end = i + 1
            while end < size and text[end] != '"':
                if text[end] == "\n":
                    line += 1
                end += 1
            if end >= size:
                raise LibertyError(source, start_line, "string is not closed")
            body = re.sub(r"\\\r?\n", "", text[i + 1:end])
            yield Token("string", body, start_line)
            i = end + 1
        elif char in PUNCTUATION:
            yield Token(char, char, line)
            i += 1
        else:
            end = i
            while end < size and not text[end].isspace() and text[end] not in PUNCTUATION and text[end] != '"':
                if text[end] == "\\" and text[end + 1:end + 2] in ("\n", "\r"):
                    break
                end += 1
            yield Token("word", text[i:end], line)
            i = end


def value_of(token):
    if token.kind == "string":
        return token.text
    if token.text in ("true", "false"):
        return token.text == "true"
    try:
        return float(token.text)
    except ValueError:
        return token.text


class Parser:
    # strict asks for ';' after every attribute, typed turns values into numbers and flags,
    # and a stop statement directly inside the outer group ends the reading there
    def __init__(self, tokens, source, strict=False, typed=True, stop=None):
        self.tokens = iter(tokens)
        self.source = source
        self.strict, self.typed, self.stop = strict, typed, stop
        self.stopped = False
        self.depth = 0
        self.line = 1
        self.next = next(self.tokens, None)

    def fail(self, line, message):
        raise LibertyError(self.source, line, message)

    def peek(self):
        return self.next

    def take(self, what):
        token = self.next
        if token is None:
            self.fail(self.line, f"file ends where {what} was expected")
        self.line = token.line
        self.next = next(self.tokens, None)
        return token

    def skip(self, kind):
        if self.next is not None and self.next.kind == kind:
            self.take(kind)
            return True
        return False

    def expect(self, kind, what):
        token = self.take(what)
        if token.kind != kind:
            self.fail(token.line, f"{token.text!r} found where {what} was expected")
        return token

    def end(self, name):
        if self.strict:
            self.expect(";", f"';' after {name.text}")
        else:
            self.skip(";")

    def numeric(self, name, value):
        if isinstance(value, str) and is_number(value):
            value = float(value)
        if not isinstance(value, float) or not math.isfinite(value):
            self.fail(name.line, f"{name.text} value {value!r} is not a number")
        return value

    def arguments(self, name):
        found = []
        if self.skip(")"):
            return found
        while True:
            token = self.take(f"an argument of {name.text}")
            if token.kind not in ("word", "string"):
                self.fail(token.line, f"{token.text!r} found in the arguments of {name.text}")
            found.append(token)
            separator = self.take(f"',' or ')' in the arguments of {name.text}")
            if separator.kind == ")":
                return found
            if separator.kind != ",":
                self.fail(separator.line, f"expected ',' or ')' in the arguments of {name.text}, found {separator.text!r}")

    def statements(self, parent):
        while not self.stopped:
            token = self.peek()
            if token is None:
                if parent.kind != "":
                    self.fail(parent.line, f"group {parent.kind} ({', '.join(parent.names)}) is not closed")
                return
            if token.kind == "}":
                if parent.kind == "":
                    self.fail(token.line, "'}' closes no group")
                self.take("'}'")
                return
            if token.kind == "word" and token.text == self.stop:
                if self.depth != 1:
                    self.fail(token.line, f"{self.stop} group opens inside {parent.kind} ({', '.join(parent.names)}) (unbalanced braces)")
                self.stopped = True
                return
            self.statement(parent)

    def statement(self, parent):
        name = self.expect("word", "an attribute or group name")
        separator = self.take(f"':' or '(' after {name.text}")

        # simple attribute, whose value runs to ';' or to the end of its line, or is one token when strict
        if separator.kind == ":":
            parts = []
            while True:
                token = self.peek()
                if token is None or token.kind in ("}", ";") or (parts and (self.strict or token.line != parts[-1].line)):
                    break
                if token.kind not in ("word", "string"):
                    self.fail(token.line, f"{token.text!r} found in the value of {name.text}")
                parts.append(self.take("a value"))
            if not parts:
                self.fail(name.line, f"attribute {name.text} has no value")
            self.end(name)
            if name.text in parent.attributes:
                self.fail(name.line, f"{name.text} is set twice in {parent.kind} ({', '.join(parent.names)})")
            value = " ".join(part.text for part in parts)
            if self.typed and len(parts) == 1:
                value = value_of(parts[0])
            if self.typed and name.text in NUMERIC:
                value = self.numeric(name, value)
            parent.attributes[name.text] = value
            parent.lines[name.text] = name.line
            return

        if separator.kind != "(":
            self.fail(name.line, f"statement {name.text} is neither an attribute nor a group")
        arguments = self.arguments(name)
        values = [argument.text for argument in arguments]
        if self.skip("{"):
            group = Group(name.text, values, name.line)
            self.depth += 1
            self.statements(group)
            self.depth -= 1
            parent.groups.append(group)
            return
        self.end(name)
        parent.complex.append(Complex(name.text, values, name.line, [argument.line for argument in arguments]))


def number_list(text, source, line, what):
    found = []
    for part in text.split(","):
        part = part.strip()
        try:
            value = float(part)
        except ValueError:
            raise ValueError(f"{source}:{line}: {what} holds {part!r}, which is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}:{line}: {what} holds {part!r}")
        found.append(value)
    return found


def template_indices(library, source):
    found = {}
    for group in library.groups:
        if "template" not in group.kind or not group.names:
            continue
        indices = {}
        for entry in group.complex:
            if entry.name.startswith("index_"):
                indices[entry.name] = number_list(",".join(entry.values), source, entry.line, f"{entry.name} of template {group.names[0]}")
        found[group.names[0]] = indices
    return found


def read_table(group, templates, source):
    values = next(entry for entry in group.complex if entry.name == "values")
    where = f"{group.kind} table"
    template = templates.get(group.names[0], {}) if group.names else {}
    if group.names and group.names[0] not in templates and group.names[0] != "scalar":
        if not any(entry.name.startswith("index_") for entry in group.complex):
            raise ValueError(f"{source}:{group.line}: {where} names template {group.names[0]}, which is not defined")

    indices = dict(template)
    for entry in group.complex:
        if entry.name.startswith("index_"):
            indices[entry.name] = number_list(",".join(entry.values), source, entry.line, f"{entry.name} of {where}")
    for key, index in indices.items():
        if any(not lower < upper for lower, upper in zip(index, index[1:])):
            raise ValueError(f"{source}:{group.line}: {key} of {where} is not strictly increasing")
    rows = [number_list(row, source, line, f"values of {where}") for row, line in zip(values.values, values.lines)]

    dimension = len(indices)
    if dimension == 0:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise ValueError(f"{source}:{values.line}: scalar {where} holds {sum(map(len, rows))} values")
        return rows[0][0]
    if dimension == 1:
        if len(rows) != 1 or len(rows[0]) != len(indices["index_1"]):
            raise ValueError(f"{source}:{values.line}: {where} has {sum(map(len, rows))} values for {len(indices['index_1'])} index_1 values")
        return Vector(indices["index_1"], rows[0])
    if "index_1" not in indices or "index_2" not in indices:
        raise ValueError(f"{source}:{group.line}: {where} has {sorted(indices)} but not index_1 and index_2")

    width = len(indices["index_3"]) if dimension == 3 else len(indices["index_2"])
    height = len(indices["index_1"]) * (len(indices["index_2"]) if dimension == 3 else 1)
    if len(rows) != height:
        raise ValueError(f"{source}:{values.line}: {where} has {len(rows)} rows where its indices give {height}")
    for k, row in enumerate(rows):
        if len(row) != width:
            raise ValueError(f"{source}:{values.lines[k]}: row {k} of {where} has {len(row)} values where its indices give {width}")
    if dimension == 3:
        return rows
    return Table(indices["index_1"], indices["index_2"], rows)


def attach_tables(group, templates, source):
    if group.complex_values("values"):
        group.table = read_table(group, templates, source)
    for child in group.groups:
        attach_tables(child, templates, source)


def read_library(path):
    path = Path(path)
    source = str(path)
    if not path.is_file():
        raise ValueError(f"{source}: no such file")
    top = Group("", [], 0)
    Parser(tokenize(path.read_text(), source), source).statements(top)

    libraries = top.find("library")
    if len(libraries) != 1 or top.attributes or top.complex or len(top.groups) != 1:
        raise ValueError(f"{source}: expected one library group, found {[group.kind for group in top.groups]}")
    library = libraries[0]
    templates = template_indices(library, source)
    attach_tables(library, templates, source)
    return library


def read_group(text, source, kind, start=0, stop=None, **options):
    # reads the one group that starts at offset start and leaves the text after it unread,
    # unless a stop was given, in which case nothing may follow the group
    parser = Parser(tokenize(text, source, start), source, stop=stop, **options)
    top = Group("", [], 0)
    first = parser.peek()
    parser.statement(top)
    if [group.kind for group in top.groups] != [kind]:
        parser.fail(first.line, f"expected a {kind} group")
    following = parser.peek()
    if stop is not None and not parser.stopped and following is not None:
        parser.fail(following.line, f"text {following.text!r} after the {kind} group closes (unbalanced braces)")
    return top.groups[0]


def find_cell(library, cell):
    cells = library.find("cell", cell)
    if len(cells) != 1:
        raise ValueError(f"library {library.names[0]} holds {len(cells)} cells named {cell}")
    return cells[0]


def cell_tables(library, cell):
    found = {}
    for pin in find_cell(library, cell).find("pin"):
        for timing in pin.find("timing"):
            attributes = timing.attributes
            tables = {group.kind: group.table for group in timing.groups if isinstance(group.table, Table)}
            for name in pin.names:
                key = (name, attributes.get("related_pin", ""), attributes.get("timing_type", "combinational"), attributes.get("when", ""))
                if key in found:
                    raise ValueError(f"{cell}: timing at line {timing.line} repeats pin, related_pin, timing_type and when {key}")
                found[key] = tables
    return found


def pin_attributes(library, cell, pin):
    pins = find_cell(library, cell).find("pin", pin)
    if len(pins) != 1:
        raise ValueError(f"cell {cell} holds {len(pins)} pins named {pin}")
    return dict(pins[0].attributes)
