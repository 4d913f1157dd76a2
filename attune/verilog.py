from dataclasses import dataclass

from attune.corners import CORNERS, TYPICAL, choose_library, liberty_path, load

EXPRESSIONS = {
    "srpl_xor2": {"Y": "A ^ B"},
    "srpl_xor2_unbuffered": {"Y": "A ^ B"},
    "srpl_fa": {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"},
    "srpl_fa_unbuffered": {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"},
    "srpl_fa_two_level": {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"},
    "srpl_in": {"Y": "A"},
    "inv": {"Y": "~A"},
    "tap": {},
}


class VerilogError(Exception):
    pass


def _expression(topology, output):
    expressions = EXPRESSIONS[topology.name]
    if output in expressions:
        return expressions[output]
    if output.endswith("_N") and output[:-2] in expressions:
        return f"~({expressions[output[:-2]]})"
    raise VerilogError(f"topology {topology.name} has no function for output {output}")


# every specify delay is the middle point of its 5 by 5 table
SHAPE = (5, 5)
ENTRY = (2, 2)


@dataclass(frozen=True)
class Corners:
    fast: object
    typical: object
    slow: object

    def names(self):
        return ", ".join(library.path.stem for library in (self.fast, self.typical, self.slow))


def timing_corners(folder):
    """Read the sign-off corners' Liberty in folder and name the fast, typical and slow one."""
    libraries = {corner: load(liberty_path(folder, corner)) for corner in CORNERS}
    return Corners(
        choose_library(list(libraries.values()), "fast"),
        libraries[TYPICAL],
        choose_library(list(libraries.values()), "slow"),
    )


def _entries(library, cell, output, input_pin, table):
    arcs = [arc for arc in library.arcs if arc.cell == cell and arc.pin == output and arc.related == input_pin]
    values = []
    for arc in arcs:
        where = f"{library.path}: cell {cell} arc {input_pin} to {output}" + (f" when {arc.when}" if arc.when else "")
        if arc.kind != "combinational":
            raise VerilogError(f"{where}: timing_type {arc.kind} has no specify form here")
        if table not in arc.tables:
            raise VerilogError(f"{where}: no {table} table")
        found = arc.tables[table]
        shape = (len(found.slews), len(found.loads))
        if shape != SHAPE:
            raise VerilogError(f"{where}: {table} is {shape[0]} by {shape[1]}, not {SHAPE[0]} by {SHAPE[1]}")
        values.append(found.at(*ENTRY))
    return values


def specify_delays(cell, topology, corners):
    """Return the min:typ:max rise and fall delay of every input-output pair that the Liberty times.

    Each delay is the middle entry of its table (index_1[2] and index_2[2] of
    the 5 by 5 cell_rise or cell_fall table). min comes from the fast corner,
    typ from the typical and max from the slow corner. Where a pair has several
    timing groups (one for each when condition), typ and max take the largest
    of their entries and min the least, each edge on its own.
    Returns None for a cell that none of the three libraries holds, or that
    has no timing arc in any of them.
    """
    libraries = (corners.fast, corners.typical, corners.slow)
    present = [cell in library.cells for library in libraries]
    if not any(present):
        return None
    if not all(present):
        raise VerilogError(f"{libraries[present.index(False)].path}: no cell {cell}, which {libraries[present.index(True)].path.name} holds")
    for library in libraries:
        for arc in library.arcs:
            if arc.cell == cell and (arc.pin not in topology.outputs or arc.related not in topology.inputs):
                raise VerilogError(f"{library.path}: cell {cell} times {arc.related} to {arc.pin}, which is no input-output pair of topology {topology.name}")

    delays = {}
    for output in topology.outputs:
        for input_pin in topology.inputs:
            found = [bool(_entries(library, cell, output, input_pin, "cell_rise")) for library in libraries]
            if not any(found):
                continue
            if not all(found):
                missing = libraries[found.index(False)]
                raise VerilogError(f"{missing.path}: cell {cell} has no arc {input_pin} to {output}, which {libraries[found.index(True)].path.name} has")
            delays[input_pin, output] = tuple(
                (
                    min(_entries(corners.fast, cell, output, input_pin, table)),
                    max(_entries(corners.typical, cell, output, input_pin, table)),
                    max(_entries(corners.slow, cell, output, input_pin, table)),
                )
                for table in ("cell_rise", "cell_fall")
            )
    return delays or None


def _delay(values):
    # rounded to 1 fs, so that a time_unit scale leaves no float residue in the text
    return ":".join(repr(round(value, 6)) for value in values)


def write_verilog(cell, topology, corners=None):
    """Verilog model of a cell, with a specify block where corners give it Liberty arcs."""
    if topology.name not in EXPRESSIONS:
        raise VerilogError(f"topology {topology.name} has no known function")
    assigns = [f"    assign {output} = {_expression(topology, output)};" for output in topology.outputs]

    # a cell without signal pins has no arc to look up
    delays = None
    if corners is not None and (topology.inputs or topology.outputs):
        delays = specify_delays(cell, topology, corners)

    # the kit lists outputs first and leaves power pins out of its cell models
    source = f"topology {topology.name}" + (f" and the Liberty of {corners.names()} (min:typ:max)" if delays else "")
    lines = [
        f"// written by attune {'verilog' if delays else 'build'} from {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell} ({', '.join(topology.outputs + topology.inputs)});",
    ]
    if topology.outputs:
        lines.append(f"    output {', '.join(topology.outputs)};")
    if topology.inputs:
        lines.append(f"    input {', '.join(topology.inputs)};")
    if assigns:
        lines += ["", *assigns]
    if delays:
        lines += ["", "    specify"]
        lines += [f"        ({input_pin} => {output}) = ({_delay(rise)}, {_delay(fall)});" for (input_pin, output), (rise, fall) in delays.items()]
        lines += ["    endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
