import os
import re
from dataclasses import dataclass
from pathlib import Path

NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
MODELS = "asap7/models/ngspice/7nm_{process}.pm"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds asap7/")
    return Path(root)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise KitError("FLOW_HOME is not set; it must point at the OpenROAD flow folder that holds platforms/asap7")
    return Path(home)


def netlist_path():
    path = pdk_root() / NETLIST
    if not path.is_file():
        raise KitError(f"kit netlist {path} is missing")
    return path


def model_path(process):
    path = pdk_root() / MODELS.format(process=process.upper())
    if not path.is_file():
        raise KitError(f"model card {path} is missing")
    return path


def osdi_path():
    path = pdk_root() / OSDI
    if not path.is_file():
        raise KitError(f"compiled BSIM-CMG model {path} is missing")
    return path


def lef_path():
    path = flow_home() / LEF
    if not path.is_file():
        raise KitError(f"kit LEF {path} is missing")
    return path


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def logical_lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def read_subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], words[2:], [])
        elif keyword == ".ends":
            if current is not None:
                found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    return found


_CACHE = {}


def kit_subcircuits(path=None):
    path = Path(path) if path else netlist_path()
    key = str(path)
    if key not in _CACHE:
        _CACHE[key] = read_subcircuits(path.read_text())
    return _CACHE[key]


def cell_names(path=None):
    return sorted(name for name in kit_subcircuits(path) if not name.startswith("PM_"))


def called(line):
    words = line.split()
    return words[-1] if words[0][0] in "xX" else None


def cut(cell, path=None):
    library = kit_subcircuits(path)
    if cell not in library:
        raise KitError(f"cell {cell} is not in the kit netlist {path or netlist_path()}")
    order, pending = [], [cell]
    while pending:
        name = pending.pop()
        if name in order:
            continue
        if name not in library:
            raise KitError(f"cell {cell} calls subcircuit {name}, which the kit netlist lacks")
        order.append(name)
        pending += [inner for inner in map(called, library[name].lines) if inner]
    return [library[name] for name in reversed(order)]


def clean_name(name):
    return name.replace("%", "_")


def rewrite_line(line):
    words = [word for word in line.split() if not word.startswith("$")]
    first = words[0][0].lower()
    if first == "m":
        nodes, model, params = words[1:5], words[5], words[6:]
        params = [param for param in params if not param.lower().startswith("w=")]
        return " ".join(["N" + words[0], *nodes, model, *params])
    if first == "x":
        return " ".join(clean_name(word) for word in words)
    return " ".join(words)


def rewrite(cell, path=None):
    out = [f"* {cell} cut from the kit netlist, devices as OSDI instances"]
    for subcircuit in cut(cell, path):
        out.append(f".subckt {clean_name(subcircuit.name)} {' '.join(subcircuit.ports)}")
        out += [rewrite_line(line) for line in subcircuit.lines]
        out.append(".ends")
    return "\n".join(out) + "\n"


def cell_nodes(cell, instance="xcell", path=None):
    # every node inside the cell as ngspice names it under the instance, nested PM_ nodes included
    subcircuits = {clean_name(item.name): item for item in cut(cell, path)}
    found = set()

    def walk(subcircuit, prefix):
        ports = {port.lower() for port in subcircuit.ports}
        for line in subcircuit.lines:
            words = [word for word in line.split() if not word.startswith("$")]
            kind = words[0][0].lower()
            if kind == "x":
                nodes = words[1:-1]
                walk(subcircuits[clean_name(words[-1])], f"{prefix}.{clean_name(words[0]).lower()}")
            else:
                nodes = words[1:5] if kind == "m" else words[1:3]
            found.update(f"{prefix}.{node.lower()}" for node in nodes if node.lower() not in ports)

    walk(subcircuits[clean_name(cell)], instance)
    return found


def flatten(cell, path=None):
    # write_path_spice reads the last token of each instance line as its subcircuit, so the PM_ calls are inlined
    library = kit_subcircuits(path)
    top = cut(cell, path)[-1]
    out = [f"* {cell} with its PM_ subcircuits inlined", f".subckt {cell} {' '.join(top.ports)}"]

    def expand(subcircuit, mapping, prefix):
        for line in subcircuit.lines:
            words = [word for word in line.split() if not word.startswith("$")]
            kind = words[0][0].lower()
            if kind == "x":
                inner = library[words[-1]]
                actual = [mapping.get(node, node) for node in words[1:-1]]
                local = dict(zip(inner.ports, actual))
                expand(inner, local, prefix + clean_name(words[0][1:]) + "_")
                continue
            count = 4 if kind == "m" else 2
            nodes = words[1:1 + count]
            renamed = [mapping.get(node, node if not prefix or node in mapping else prefix + node) for node in nodes]
            name = words[0][0] + prefix + words[0][1:] if prefix else words[0]
            rest = words[1 + count:]
            if kind == "m":
                rest = [rest[0]] + [param for param in rest[1:] if not param.lower().startswith("w=")]
                name = "N" + name
            out.append(" ".join([clean_name(name), *map(clean_name, renamed), *rest]))

    expand(top, {port: port for port in top.ports}, "")
    out.append(".ends")
    return "\n".join(out) + "\n"


def cell_area(cell):
    path = lef_path()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}", path.read_text(), re.M | re.S)
    if not match:
        raise KitError(f"cell {cell} is not in the kit LEF {path}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match[1])
    if not size:
        raise KitError(f"cell {cell} has no SIZE in the kit LEF {path}")
    return float(size[1]) * float(size[2])
