import math
from dataclasses import dataclass
from pathlib import Path

from attune.tables import write_atomic

GENERATOR = "python -m attune.char"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


class LibertyError(Exception):
    pass


@dataclass
class CellTables:
    cell: object
    groups: dict
    capacitance: dict
    leakage: list


def number(value, digits=6):
    if value is None or not math.isfinite(value):
        raise LibertyError(f"value {value!r} is not a finite number")
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def index(values):
    return '("' + ", ".join(number(value) for value in values) + '")'


def literal(name, value, cell):
    terms = [name if value else f"!{name}"]
    complement = cell.complement(name)
    if complement:
        terms.append(f"!{complement}" if value else complement)
    return "&".join(terms)


def condition(sides, cell):
    return "|".join("(" + "&".join(literal(name, value, cell) for name, value in side.items()) + ")"
                    if len(side) > 1 else "&".join(literal(name, value, cell) for name, value in side.items())
                    for side in sides)


def values_block(name, template, table, indent, slews, loads):
    rows = []
    for row in table:
        if any(value is None for value in row):
            raise LibertyError(f"{name}: a table point was not measured")
        rows.append('"' + ", ".join(number(value) for value in row) + '"')
    pad = " " * indent
    inner = f",\\\n{pad}    ".join(rows)
    return (f"{pad}{name} ({template}) {{\n{pad}  index_1 {index(slews)};\n{pad}  index_2 {index(loads)};\n"
            f"{pad}  values ( \\\n{pad}    {inner} \\\n{pad}  );\n{pad}}}\n")


def header(corner, slews, loads, area_note, capacitance_slew):
    name = corner.library
    return f"""/* written by {GENERATOR} from the netlists of signoff extract signoff/attune.toml */
library ({name}) {{
  comment : "attune-srpl at {corner.process} {corner.vdd:.2f} V {corner.temp:g} C. Inputs are straight ramps whose 20% to 80% time is the table's input transition; dual-rail pairs switch together. Each delay is the slowest side state that its when allows. A pass input's capacitance is the charge that it draws over a full transition divided by VDD, with max_capacitance on every output and an input transition of {capacitance_slew}. {area_note}";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {number(corner.temp)};
  nom_voltage : {number(corner.vdd)};
  default_max_transition : {number(slews[-1])};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {number(corner.temp)};
    voltage : {number(corner.vdd)};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 {index(slews)};
    index_2 {index(loads)};
  }}
  power_lut_template (energy_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 {index(slews)};
    index_2 {index(loads)};
  }}
"""


def cell_text(tables, area, slews, loads):
    cell = tables.cell
    lines = [f"  cell ({cell.name}) {{\n", f"    area : {number(area)};\n"]
    if not cell.outputs:
        lines += ["    dont_touch : true;\n", "    dont_use : true;\n", "  }\n"]
        return "".join(lines)

    if not tables.leakage:
        raise LibertyError(f"{cell.name}: no leakage was measured")
    watts = [value for _, value in tables.leakage]
    lines.append(f"    cell_leakage_power : {number(sum(watts) / len(watts) * 1e12)};\n")
    for state, value in tables.leakage:
        when = "&".join(literal(name, level, cell) for name, level in state.items())
        lines.append(f"    leakage_power () {{\n      value : {number(value * 1e12)};\n      when : \"{when}\";\n    }}\n")

    for pin in cell.inputs:
        rise, fall = tables.capacitance.get((pin, "rise")), tables.capacitance.get((pin, "fall"))
        if rise is None or fall is None:
            raise LibertyError(f"{cell.name}: pin {pin} has no measured capacitance")
        lines.append(f"    pin ({pin}) {{\n      direction : input;\n"
                     f"      capacitance : {number((rise + fall) / 2 * 1e12)};\n"
                     f"      rise_capacitance : {number(rise * 1e12)};\n"
                     f"      fall_capacitance : {number(fall * 1e12)};\n    }}\n")

    from attune.char import liberty_function
    for output in cell.outputs:
        lines.append(f"    pin ({output}) {{\n      direction : output;\n"
                     f"      function : \"{liberty_function(cell.expressions[output])}\";\n"
                     f"      max_capacitance : {number(loads[-1])};\n")
        groups = sorted((key, group) for key, group in tables.groups.items() if key[1] == output)
        if not groups:
            raise LibertyError(f"{cell.name}: output {output} has no arc")
        for (pin, _, sense), group in groups:
            every = sum(1 for key in tables.groups if key[0] == pin and key[1] == output) == 1
            total = 2 ** (len(cell.primaries) - 1)
            when = "" if every and len(group["sides"]) == total else condition(group["sides"], cell)
            lines.append(f"      timing () {{\n        related_pin : \"{pin}\";\n"
                         f"        timing_sense : {sense};\n        timing_type : combinational;\n")
            if when:
                lines.append(f"        when : \"{when}\";\n")
            for name in TABLES:
                lines.append(values_block(name, "delay_5x5", group["tables"][name], 8, slews, loads))
            lines.append("      }\n")
        for (pin, _, sense), group in groups:
            every = sum(1 for key in tables.groups if key[0] == pin and key[1] == output) == 1
            total = 2 ** (len(cell.primaries) - 1)
            when = "" if every and len(group["sides"]) == total else condition(group["sides"], cell)
            lines.append(f"      internal_power () {{\n        related_pin : \"{pin}\";\n")
            if when:
                lines.append(f"        when : \"{when}\";\n")
            for name in POWER:
                lines.append(values_block(name, "energy_5x5", group["tables"][name], 8, slews, loads))
            lines.append("      }\n")
        lines.append("    }\n")
    lines.append("  }\n")
    return "".join(lines)


def write(path, corner, cell_tables, areas=None):
    from attune.char import CAPACITANCE_SLEW, LOADS_PF, SLEWS_NS
    from attune.wiring import lef_area

    texts = []
    for tables in cell_tables:
        area = (areas or {}).get(tables.cell.name)
        if area is None:
            area, _ = lef_area(tables.cell.name)
        texts.append(cell_text(tables, area, SLEWS_NS, LOADS_PF))
    note = "Cell areas are the LEF sizes."
    slew = f"{SLEWS_NS[CAPACITANCE_SLEW] * 1000:g} ps"
    text = header(corner, SLEWS_NS, LOADS_PF, note, slew) + "".join(texts) + "}\n"
    write_atomic(Path(path), text)
    return text
