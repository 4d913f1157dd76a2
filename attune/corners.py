import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

DELAY_TABLES = ("cell_rise", "cell_fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the five sign-off corners of the locked limits, of which typical gives the typ delays
CORNERS = ("tt_1p20V_27C", "ss_1p08V_125C", "ss_1p08V_m40C", "sf_1p08V_m40C", "ff_1p32V_m40C")
TYPICAL = "tt_1p20V_27C"

TIME_UNITS = {"1ps": 0.001, "10ps": 0.01, "100ps": 0.1, "1ns": 1.0}


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def at(self, slew_index, load_index):
        return self.values[slew_index][load_index]


@dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    pin: str
    when: str
    sense: str
    kind: str
    tables: dict


@dataclass(frozen=True)
class Library:
    path: Path
    name: str
    cells: tuple
    arcs: tuple

    def delays(self):
        """Every cell_rise and cell_fall value of every cell, largest first, in ns."""
        values = [value for arc in self.arcs for name in DELAY_TABLES if name in arc.tables
                  for row in arc.tables[name].values for value in row]
        return sorted(values, reverse=True)


def liberty_path(folder, corner):
    return Path(folder) / f"attune_{corner}.lib"


def _text(value):
    return value.value if isinstance(value, EscapedString) else value


def _numbers(path, where, strings):
    numbers = []
    for string in strings:
        for field in str(_text(string)).replace("\\\n", "").split(","):
            try:
                number = float(field)
            except ValueError:
                raise LibertyError(f"{path}: {where}: {field.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise LibertyError(f"{path}: {where}: {field.strip()!r} is not a finite number")
            numbers.append(number)
    return numbers


def _index(path, where, group, templates, key):
    if key in group:
        strings = group[key]
    else:
        template = templates.get(group.args[0] if group.args else None)
        if template is None or key not in template:
            raise LibertyError(f"{path}: {where}: no {key}, neither in the table nor in its template")
        strings = template[key]
    return tuple(_numbers(path, f"{where} {key}", strings if isinstance(strings, list) else [strings]))


def _table(path, where, group, templates, scale):
    slews = _index(path, where, group, templates, "index_1")
    loads = _index(path, where, group, templates, "index_2")
    if "values" not in group:
        raise LibertyError(f"{path}: {where}: no values")
    rows = group["values"]
    rows = rows if isinstance(rows, list) else [rows]
    values = [_numbers(path, f"{where} values", [row]) for row in rows]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        shape = " and ".join(sorted({f"{len(values)} by {len(row)}" for row in values}))
        raise LibertyError(f"{path}: {where}: values are {shape}, index_1 and index_2 give {len(slews)} by {len(loads)}")
    return Table(slews, loads, tuple(tuple(value * scale for value in row) for row in values))


def load(path):
    """Read a Liberty file into its delay arcs, with every time in ns."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read ({error.strerror or error})") from None
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"{path}: not a Liberty file the reader can parse ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is {library.group_name}, not library")

    # the reader asserts where a group holds an attribute twice
    try:
        return _library(path, library)
    except AssertionError as error:
        raise LibertyError(f"{path}: {error}") from None


def _library(path, library):
    unit = _text(library.get("time_unit"))
    if unit not in TIME_UNITS:
        raise LibertyError(f"{path}: time_unit {unit!r} is none of {', '.join(TIME_UNITS)}")
    scale = TIME_UNITS[unit]
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template") if group.args}

    cells = []
    arcs = []
    for cell in library.get_groups("cell"):
        name = str(_text(cell.args[0]))
        cells.append(name)
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                where = f"cell {name} pin {pin.args[0]}"
                related = _text(timing.get("related_pin"))
                if not related:
                    raise LibertyError(f"{path}: {where}: a timing group has no related_pin")
                tables = {}
                for table_name in TABLES:
                    groups = timing.get_groups(table_name)
                    if len(groups) > 1:
                        raise LibertyError(f"{path}: {where} from {related}: {len(groups)} {table_name} tables in one timing group")
                    if groups:
                        tables[table_name] = _table(path, f"{where} from {related} {table_name}", groups[0], templates, scale)
                when = _text(timing.get("when"))
                for input_pin in str(related).split():
                    arcs.append(Arc(name, input_pin, str(pin.args[0]), when and str(when),
                                    str(_text(timing.get("timing_sense", ""))),
                                    str(_text(timing.get("timing_type", "combinational"))), tables))
    if not cells:
        raise LibertyError(f"{path}: no cell")
    return Library(path, str(_text(library.args[0])) if library.args else "", tuple(cells), tuple(arcs))


def _signature(library):
    arcs = [(arc.cell, arc.pin, arc.related, arc.when or "", arc.kind) + tuple(sorted(arc.tables)) for arc in library.arcs]
    return arcs + [(cell, "", "", "") for cell in library.cells]


def choose(paths, which):
    """Return the path of the slow or the fast Liberty file among characterised corners.

    The slow corner holds the largest arc delay of the library, taken over every
    cell_rise and cell_fall value of every cell; the fast corner holds the least
    such largest delay. Where two files tie, the next-largest delay decides, and
    so on down each file's delays in descending order. Files whose delays are
    equal throughout cannot be told apart, and choosing between them is an error,
    as is a set of files whose cells and arcs differ.
    """
    return choose_library([load(path) for path in paths], which).path


def choose_library(libraries, which):
    """Return the slow or the fast one of libraries read by load, by the rule of choose."""
    if which not in ("slow", "fast"):
        raise ValueError(f"corner choice {which!r} is neither slow nor fast")
    if not libraries:
        raise LibertyError("no Liberty file to choose from")

    first = libraries[0]
    for library in libraries[1:]:
        ours, theirs = Counter(_signature(first)), Counter(_signature(library))
        if ours != theirs:
            cell, pin, related, when = min((ours - theirs) + (theirs - ours))[:4]
            arc = f"cell {cell} arc {related} to {pin}" + (f" when {when}" if when else "") if pin else f"cell {cell}"
            raise LibertyError(f"{first.path} and {library.path}: their cells or arcs differ, for example at {arc}")
    for library in libraries:
        if not library.delays():
            raise LibertyError(f"{library.path}: no cell_rise or cell_fall table")

    pick = max if which == "slow" else min
    chosen = pick(libraries, key=Library.delays)
    twins = [library for library in libraries if library is not chosen and library.delays() == chosen.delays()]
    if twins:
        raise LibertyError(f"{chosen.path} and {twins[0].path}: every arc delay is equal, so neither is the {which} corner")
    return chosen
