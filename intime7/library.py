from pathlib import Path

from . import kit
from .measure.characterise import (asynchronous_delay_tables, constraint_table, constraint_tables, delay_tables, feeds,
                                   gate_delay_tables, left_out, pulse_edge_left_out, pulse_tables, pulse_vector, release_when,
                                   scan_delay_tables, sdf_condition, widest_pulses)
from .tables import greater
from .views.liberty import write_library
from .views.plots import plot_table

CRITERIA = ("pushout", "capture")


def cell_view(result, criterion="pushout"):
    if criterion not in CRITERIA:
        raise ValueError(f"criterion {criterion} is not one of {', '.join(CRITERIA)}")
    cell = result.cell
    liberty = cell.liberty
    pins = []
    omitted = set(cell.omitted.get(result.conventions.corner, []))
    known = {name for table in constraint_tables(cell) + pulse_tables(cell) for name in [table.name] + feeds(cell, table)}
    if omitted - known:
        raise ValueError(f"{cell.name}: omitted tables {sorted(omitted - known)} are not constraint or pulse-width tables "
                         f"or groups of the cell")

    for pin in cell.inputs:
        capacitance = result.capacitance[pin]
        entry = {"name": pin, "direction": "input", "rise_capacitance": capacitance["rise"], "fall_capacitance": capacitance["fall"],
                 "capacitance": (capacitance["rise"] + capacitance["fall"]) / 2, "timing": []}
        if pin == cell.clock:
            entry["clock"] = True
        if pin in liberty.get("pins", {}):
            entry[liberty["pins"][pin]] = True
        pins.append(entry)

    # rise and fall constraint of one pin, kind, related pin and side state share a timing group
    groups = {}
    worst = {}
    for table in constraint_tables(cell):
        timing_type = table.timing_type(cell)
        if table.side is not None:
            # the group without when holds the worse side state, and lacks an edge while any side state is left out
            key = (table.pin, timing_type, table.related, None)
            found = worst.setdefault(key, {})
            if left_out(cell, omitted, table, table.worst) or found.get(table.group, True) is None:
                found[table.group] = None
            else:
                value = constraint_table(result, table.name, criterion)
                found[table.group] = value if table.group not in found else greater(found[table.group], value)
        if table.name in omitted:
            continue
        group = groups.setdefault((table.pin, timing_type, table.related, table.when), {
            "related_pin": table.related, "timing_type": timing_type, "template": "constraint_template_7x7", "tables": {}})
        if table.when:
            group.update(when=table.when, sdf_cond=table.sdf_cond)
        group["tables"][table.group] = constraint_table(result, table.name, criterion)
    for (pin, timing_type, related, _), tables in worst.items():
        kept = {name: value for name, value in tables.items() if value is not None}
        if kept:
            groups[pin, timing_type, related, None] = {"related_pin": related, "timing_type": timing_type,
                                                       "template": "constraint_template_7x7", "tables": kept}
    for (pin, _, _, _), group in groups.items():
        next(entry for entry in pins if entry["name"] == pin)["timing"].append(group)

    # high and low pulse widths of one data value share a timing group, and a scan flop's clock sides of one value
    # give the wider pulse
    pulses = {}
    dropped = set()
    for table in pulse_tables(cell):
        key = (table.pin, table.when)
        if left_out(cell, omitted, table, feeds(cell, table)[0] if cell.scan else None) or \
                pulse_edge_left_out(cell, omitted, table.pin, table.group):
            dropped.add(key + (table.group,))
            continue
        group = pulses.setdefault(key, {
            "related_pin": table.pin, "timing_type": "min_pulse_width", "when": table.when, "sdf_cond": table.sdf_cond,
            "template": "mpw_constraint_template_7x7", "tables": {}})
        value = pulse_vector(result, table.name, criterion)
        found = group["tables"].get(table.group)
        group["tables"][table.group] = value if found is None else greater(found, value)
    for key, group in pulses.items():
        group["tables"] = {name: value for name, value in group["tables"].items() if key + (name,) not in dropped}
    if widest_pulses(cell):
        widest = {}
        for pin, when in list(pulses):
            found = widest.setdefault(pin, {})
            for name, value in pulses[pin, when]["tables"].items():
                found[name] = value if name not in found else greater(found[name], value)
        for pin, tables in widest.items():
            kept = {name: value for name, value in tables.items()
                    if not any(left_out(cell, omitted, table, feeds(cell, table)[-1]) for table in pulse_tables(cell)
                               if table.pin == pin and table.group == name)}
            pulses[pin, None] = {"related_pin": pin, "timing_type": "min_pulse_width", "template": "mpw_constraint_template_7x7",
                                 "tables": kept}
    for (pin, _), group in pulses.items():
        if group["tables"]:
            next(entry for entry in pins if entry["name"] == pin)["timing"].append(group)

    slews = result.conventions.templates["delay_template_7x7"].indices[0][:len({key[0] for key in result.delays[cell.clock]})]
    for output in cell.outputs:
        timing = []
        for arc in cell.delays:
            if arc["output"] != output:
                continue
            group = {"related_pin": arc["related"], "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                     "template": "delay_template_7x7"}
            if cell.kind == "clock_gate":
                group["tables"] = gate_delay_tables(result, slews, arc)
                if arc.get("when"):
                    group.update(when=arc["when"], sdf_cond=sdf_condition(arc["when"]))
            elif cell.scan:
                group["tables"] = scan_delay_tables(result, slews)
            elif "edge" not in arc:
                group["tables"] = delay_tables(result, slews, arc["related"])
            else:
                group["tables"] = asynchronous_delay_tables(result, slews, arc)
                when = release_when(cell, arc)
                if when:
                    group.update(when=when, sdf_cond=sdf_condition(when))
            timing.append(group)
        entry = {"name": output, "direction": "output", "max_capacitance": result.load_index[-1], "timing": timing}
        if cell.kind == "clock_gate":
            entry.update({"state_function": liberty["functions"][output], liberty["pins"][output]: True})
        else:
            entry["function"] = liberty["functions"][output]
        pins.append(entry)

    if cell.kind == "clock_gate":
        # the latch's node is an internal pin that the statetable sets and GCLK's state_function reads
        table = liberty["statetable"]
        pins.insert(0, {"name": liberty["internal"], "direction": "internal", "internal_node": liberty["internal"]})
        return {"name": cell.name, "area": kit.cell_area(cell.name), "pg_pins": dict(cell.supplies),
                "clock_gating_integrated_cell": liberty["clock_gating_integrated_cell"],
                "statetable": {"inputs": table["inputs"], "internal": table["internal"], "table": table["table"]}, "pins": pins}

    sequential = {"group": liberty["group"], "variables": liberty["variables"]}
    sequential.update({key: liberty[key] for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                                                     "clear_preset_var1", "clear_preset_var2") if key in liberty})
    return {"name": cell.name, "area": kit.cell_area(cell.name), "sequential": sequential, "pg_pins": dict(cell.supplies), "pins": pins}


def write(result, folder, command, criterion="pushout"):
    path = Path(folder) / result.conventions.corner / f"{result.cell.name}.lib"
    return write_library(path, result.conventions, [cell_view(result, criterion)], command)


def plot(result, folder, p):
    paths = []
    for table in constraint_tables(result.cell):
        index_1, index_2 = result.indices.get(table.name, result.constraint_index)
        path = Path(folder) / result.conventions.corner / f"{result.cell.name}_{table.name}.png"
        title = f"{result.cell.name} {result.conventions.corner} {table.kind} of {table.pin} {'rising' if table.rising else 'falling'} (p = {p:g})"
        if table.when:
            title += f" when {table.when}"
        path.parent.mkdir(parents=True, exist_ok=True)
        plot_table(path, title, index_1, index_2, result.constraints[table.name])
        paths.append(path)
    for table in pulse_tables(result.cell):
        path = Path(folder) / result.conventions.corner / f"{result.cell.name}_{table.name}.png"
        title = (f"{result.cell.name} {result.conventions.corner} {'high' if table.high else 'low'} pulse of {table.pin} "
                 f"when {table.when} (p = {p:g})")
        index = result.indices.get(table.name, [result.pulse_index])[0]
        plot_table(path, title, index, None, result.pulses[table.name], axis="width")
        paths.append(path)
    return paths
