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


def write_verilog(cell, topology):
    if topology.name not in EXPRESSIONS:
        raise VerilogError(f"topology {topology.name} has no known function")
    assigns = [f"    assign {output} = {_expression(topology, output)};" for output in topology.outputs]

    # the kit lists outputs first and leaves power pins out of its cell models
    lines = [
        f"// written by attune build from topology {topology.name}",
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
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
