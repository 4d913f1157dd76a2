import math
from dataclasses import dataclass, field
from pathlib import Path

from attune.tables import write_atomic

GENERATOR = "python -m attune.char"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")
WAVEFORM = "attune_output_stage"


class LibertyError(Exception):
    pass


@dataclass
class CellTables:
    """The measured groups of one cell: {(related pin, output, sense, side): group}, where a group holds its side
    state, whether the related pin is a primary one, the index of its rise and fall tables and the tables."""
    cell: object
    groups: dict
    capacitance: dict
    leakage: list
    loads: dict = field(default_factory=dict)
    grid: list = None
    driver: str = None
    waveform: list = None
    check: dict = None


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


def condition(side, cell):
    return "&".join(literal(name, value, cell) for name, value in side.items())


def values_block(name, template, table, indent, slews, loads):
    rows = []
    for row in table:
        if any(value is None for value in row):
            raise LibertyError(f"{name}: a table point was not measured")
        rows.append('"' + ", ".join(number(value, 5) for value in row) + '"')
    if any(second <= first for first, second in zip(slews, slews[1:])):
        raise LibertyError(f"{name}: the index {', '.join(number(value) for value in slews)} does not rise")
    pad = " " * indent
    inner = f",\\\n{pad}    ".join(rows)
    return (f"{pad}{name} ({template}) {{\n{pad}  index_1 {index(slews)};\n{pad}  index_2 {index(loads)};\n"
            f"{pad}  values ( \\\n{pad}    {inner} \\\n{pad}  );\n{pad}}}\n")


def full_swing(shape):
    """A recorded edge [(time, share)] from its first to its last share, extended straight to 0 and 1 and
    shifted to start at time 0."""
    (t0, s0), (t1, s1) = shape[0], shape[1]
    (u0, r0), (u1, r1) = shape[-2], shape[-1]
    if not (0 < s0 < s1 and r0 < r1 < 1 and t1 > t0 and u1 > u0):
        raise LibertyError(f"the driver waveform {shape!r} does not rise from above 0 to below 1")
    start = t0 - (t1 - t0) * s0 / (s1 - s0)
    end = u1 + (u1 - u0) * (1 - r1) / (r1 - r0)
    points = [(start, 0.0)] + [tuple(point) for point in shape] + [(end, 1.0)]
    return [[round(time - start, 4), share] for time, share in points]


def waveform_group(shape, ramps):
    """A normalized driver waveform: the recorded edge, scaled to each index slew."""
    shares = [share for _, share in shape]
    rows = ['"' + ", ".join(number(time * slew, 5) for time, _ in shape) + '"' for slew in ramps]
    inner = ",\\\n      ".join(rows)
    return (f"  normalized_driver_waveform (waveform_{len(ramps)}x{len(shape)}) {{\n"
            f"    driver_waveform_name : \"{WAVEFORM}\";\n    index_1 {index(ramps)};\n    index_2 {index(shares)};\n"
            f"    values ( \\\n      {inner} \\\n    );\n  }}\n")


def header(corner, driver, shape, ramps, loads):
    from attune.char import WAVEFORM_CORNER

    name = corner.library
    typical = f"{WAVEFORM_CORNER[0]} {WAVEFORM_CORNER[1]:g} C"
    waveform = ""
    if shape:
        waveform = (f"  lu_table_template (waveform_{len(ramps)}x{len(shape)}) {{\n"
                    "    variable_1 : input_net_transition;\n    variable_2 : normalized_voltage;\n  }\n"
                    + waveform_group(shape, ramps))
    return f"""/* written by {GENERATOR} from the netlists of signoff extract signoff/attune.toml */
library ({name}) {{
  comment : "attune-srpl at {corner.process} {corner.vdd:.2f} V {corner.temp:g} C. An input that reaches only transistor gates is driven from an ideal source whose edge is the driver waveform at the 20% to 80% slew of its tables' index, and its rise or fall capacitance is the charge that it draws over VDD. Every other input is driven by the output stage of {driver}, itself fed by a straight ramp, and its tables are indexed by the 20% to 80% slew that this driver gives into the pin's rise or fall capacitance, which is the capacitance into which the driver reaches the pin's 50% point at the time that it reaches it in the real pin, fitted over the ramps. Each capacitance is taken over the side states as the {'least' if corner.early else 'largest'}. Each delay runs from the real pin's 50% point. Dual-rail pairs switch together, each from a source or driver of its own, and every complement input has arcs of its own. Each side state is a timing group under its own when. The driver waveform is the library's one, the output of the driver at {typical} into a capacitor, normalized to its 20% to 80% slew, and the ideal sources of every corner follow it. Cell areas are the LEF sizes.";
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
  default_max_transition : {number(ramps[-1])};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {number(corner.temp)};
    voltage : {number(corner.vdd)};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_2 {index(loads)};
  }}
  power_lut_template (energy_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_2 {index(loads)};
  }}
{waveform}"""


def cell_text(tables, area, loads, waveform):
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
                     f"      fall_capacitance : {number(fall * 1e12)};\n")
        if waveform:
            lines.append(f"      driver_waveform_rise : \"{WAVEFORM}\";\n      driver_waveform_fall : \"{WAVEFORM}\";\n")
        lines.append("    }\n")

    from attune.char import liberty_function
    for output in cell.outputs:
        lines.append(f"    pin ({output}) {{\n      direction : output;\n"
                     f"      function : \"{liberty_function(cell.expressions[output])}\";\n"
                     f"      max_capacitance : {number(loads[-1])};\n")
        groups = sorted(((key, group) for key, group in tables.groups.items() if key[1] == output),
                        key=lambda item: (cell.inputs.index(item[0][0]), item[0][3]))
        if not groups:
            raise LibertyError(f"{cell.name}: output {output} has no arc")
        for (pin, _, sense, _), group in groups:
            when = condition(group["side"], cell)
            lines.append(f"      timing () {{\n        related_pin : \"{pin}\";\n"
                         f"        timing_sense : {sense};\n        timing_type : combinational;\n")
            if when:
                lines.append(f"        when : \"{when}\";\n")
            for name in TABLES:
                edge = "rise" if "rise" in name else "fall"
                lines.append(values_block(name, "delay_5x5", group["tables"][name], 8, group["index"][edge], loads))
            lines.append("      }\n")
        for (pin, _, sense, _), group in groups:
            if not group["primary"]:
                continue
            when = condition(group["side"], cell)
            lines.append(f"      internal_power () {{\n        related_pin : \"{pin}\";\n")
            if when:
                lines.append(f"        when : \"{when}\";\n")
            for name in POWER:
                edge = "rise" if "rise" in name else "fall"
                lines.append(values_block(name, "energy_5x5", group["tables"][name], 8, group["index"][edge], loads))
            lines.append("      }\n")
        lines.append("    }\n")
    lines.append("  }\n")
    return "".join(lines)


def write(path, corner, cell_tables, areas=None):
    from attune.char import LOADS_PF, RAMPS_NS
    from attune.wiring import lef_area

    drivers = {tables.driver for tables in cell_tables if tables.cell.outputs}
    if len(drivers) > 1:
        raise LibertyError(f"the cells were characterised behind different drivers ({', '.join(sorted(drivers))})")
    driver = drivers.pop() if drivers else "no driver"
    shapes = [tables.waveform for tables in cell_tables if tables.waveform]
    shape = full_swing(shapes[0]) if shapes else None
    texts = []
    for tables in cell_tables:
        area = (areas or {}).get(tables.cell.name)
        if area is None:
            area, _ = lef_area(tables.cell.name)
        texts.append(cell_text(tables, area, LOADS_PF, shape))
    text = header(corner, driver, shape, RAMPS_NS, LOADS_PF) + "".join(texts) + "}\n"
    write_atomic(Path(path), text)
    return text
