import hashlib
import json
import os
from pathlib import Path

from attune import planner
from attune.plan import Canvas, Plan, PlanError
from attune.planner import Arrangement, Geometry
from attune.rules import RULES
from attune.topology import TOPOLOGIES


def widths(topology, sizes):
    table = {}
    for device in topology.devices:
        if device.size not in sizes["devices"]:
            raise PlanError(f"{device.name}: the size table has no {device.size}")
        size = sizes["devices"][device.size]
        table[device.name] = (size["width"], size.get("fingers", 1))
    return table


def inv(topology):
    return Arrangement(n=[["Y", "n", "VSS"]], p=[["Y", "p", "VDD"]], shared=[("n", "p")])


def latch_half(node, output):
    """Output buffer and latch device of one latch node, whose gates are both the other node."""
    n = [output, f"buffer_n_{output}", "VSS", f"latch_n_{node}", node]
    p = [output, f"buffer_p_{output}", "VDD", f"latch_p_{node}", node]
    shared = [(f"buffer_n_{output}", f"buffer_p_{output}"), (f"latch_n_{node}", f"latch_p_{node}")]
    return n, p, shared


def ring(node, node_n, inputs):
    """The four pass devices of an XOR2 form, from node round to node; inputs names A and A_N."""
    a, a_n = inputs
    return [node, f"pass_{node}_1", a_n, f"pass_{node_n}_0", node_n, f"pass_{node_n}_1", a, f"pass_{node}_0", node]


def buffered_latch(node, node_n, output, output_n):
    """Two latch halves: the output of each is driven from the other node, as are its latch gates."""
    left_n, left_p, left_shared = latch_half(node, output)
    right_n, right_p, right_shared = latch_half(node_n, output_n)
    return [left_n, right_n], [left_p, right_p], left_shared + right_shared


def srpl_xor2(topology):
    n, p, shared = buffered_latch("L", "L_N", "Y", "Y_N")
    return Arrangement(n=n + [ring("L", "L_N", ("A", "A_N"))], p=p, shared=shared,
                       complements=[("L", "L_N"), ("Y", "Y_N")])


def srpl_fa(topology):
    sum_n, sum_p, sum_shared = buffered_latch("SL", "SL_N", "S", "S_N")
    carry_n, carry_p, carry_shared = buffered_latch("CL", "CL_N", "CO", "CO_N")
    # A ^ B has a latch without buffers; H controls one pass level each for sum and carry
    h_n = ["H", "latch_n_H", "VSS", "latch_n_H_N", "H_N"]
    h_p = ["H", "latch_p_H", "VDD", "latch_p_H_N", "H_N"]
    carry = [["A", "pass_CL_0", "CL", "pass_CL_1", "CI"], ["A_N", "pass_CL_N_0", "CL_N", "pass_CL_N_1", "CI_N"]]
    return Arrangement(
        n=[h_n, ring("H", "H_N", ("B", "B_N")), ring("SL", "SL_N", ("CI", "CI_N"))] + carry + sum_n + carry_n,
        p=[h_p] + sum_p + carry_p,
        shared=[("latch_n_H", "latch_p_H"), ("latch_n_H_N", "latch_p_H_N")] + sum_shared + carry_shared,
        complements=[("H", "H_N"), ("SL", "SL_N"), ("CL", "CL_N"), ("S", "S_N"), ("CO", "CO_N")],
    )


def srpl_in(topology):
    # the transmission gate's pMOS and nMOS meet on the contact of A
    return Arrangement(
        n=[["A", "gate_n", "T"], ["X", "first_n", "VSS", "buffer_n_Y", "Y"], ["Y_N", "buffer_n_Y_N", "VSS"]],
        p=[["T", "gate_p", "A"], ["X", "first_p", "VDD", "buffer_p_Y", "Y"], ["Y_N", "buffer_p_Y_N", "VDD"]],
        shared=[("A", "A"), ("first_n", "first_p"), ("buffer_n_Y", "buffer_p_Y"), ("buffer_n_Y_N", "buffer_p_Y_N")],
        complements=[("Y", "Y_N")],
    )


def tap(canvas, template):
    geometry = Geometry(template)
    tie = template["tap"]
    half = RULES["Cnt.a"] / 2
    middle = canvas.width / 2
    # ties run to both sides, so that abutted taps merge and no Activ gap is left between them
    for y, net in ((0, "VSS"), (canvas.height, "VDD")):
        canvas.rect("Activ", 0, y - geometry.tie_half, canvas.width, y + geometry.tie_half, net)
        canvas.rect("Cont", middle - half, y - half, middle + half, y + half, net)
    # substrate tie implant, mirrored about the shared VSS edge of the row below
    enclosure = RULES["pSD.c1"]
    canvas.rect("pSD", -enclosure, -tie["implant_half"], canvas.width + enclosure, tie["implant_half"])
    return canvas.plan


ARRANGEMENTS = {
    "inv": inv,
    "srpl_xor2": srpl_xor2,
    "srpl_fa": srpl_fa,
    "srpl_in": srpl_in,
}


ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("planner.py", "floorplan.py", "plan.py", "rules.py", "topology.py")


# read once, so that a cached plan is keyed by the code that runs, even if the files change
SOURCE_DIGEST = hashlib.sha256(b"".join((Path(__file__).parent / name).read_bytes() for name in SOURCES)).hexdigest()


def plan_cell(cell, template, sizes):
    """The cell's plan, from build/plans where the same sources, template and sizes planned it before."""
    # the writer of the size table does not change the plan
    text = json.dumps([SOURCE_DIGEST, cell, template, sizes.get("topology"), sizes.get("devices")], sort_keys=True)
    digest = hashlib.sha256(text.encode())
    folder = Path(os.environ.get("ATTUNE_PLANS", ROOT / "build" / "plans"))
    path = folder / f"{cell}.{digest.hexdigest()[:16]}.json"
    if path.is_file():
        try:
            return Plan.from_dict(json.loads(path.read_text()))
        except (ValueError, KeyError, TypeError):
            path.unlink()
    plan = make_plan(cell, template, sizes)
    folder.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(plan.to_dict()))
    partial.replace(path)
    return plan


def make_plan(cell, template, sizes):
    name = sizes["topology"]
    topology = TOPOLOGIES[name]() if name in TOPOLOGIES else None
    if name == "tap":
        canvas = Canvas(cell, template, 1)
        canvas.frame()
        return tap(canvas, template)
    if name not in ARRANGEMENTS:
        raise PlanError(f"{cell}: no floorplan for topology {name}")
    arrangement = ARRANGEMENTS[name](topology)
    return planner.plan(cell, template, topology, widths(topology, sizes), arrangement)


def main(argv=None):
    """Plan each cell afresh and print the CPU time of its plan."""
    import argparse
    import sys
    import time

    from attune.tables import TableError, load_sizes, load_template
    from attune.topology import size_keys

    parser = argparse.ArgumentParser(prog="python -m attune.floorplan", description=main.__doc__)
    parser.add_argument("cells", nargs="+", help="cells with a size table in sizes/")
    arguments = parser.parse_args(argv)
    try:
        template = load_template(ROOT / "template.toml")
        for cell in arguments.cells:
            sizes = load_sizes(ROOT / "sizes" / f"{cell}.toml", size_keys())
            start = time.process_time()
            plan = make_plan(cell, template, sizes)
            print(f"{cell}: planned in {time.process_time() - start:.2f} s of CPU, {plan.width:.2f} um wide", flush=True)
    except (TableError, PlanError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
