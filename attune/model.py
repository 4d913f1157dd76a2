from itertools import product

from attune.topology import TOPOLOGIES

def _sum(a, b, ci):
    return a ^ b ^ ci


def _carry(a, b, ci):
    return int(a + b + ci >= 2)


FUNCTIONS = {
    "srpl_xor2": {"Y": lambda a, b: a ^ b},
    "srpl_xor2_unbuffered": {"Y": lambda a, b: a ^ b},
    "srpl_fa": {"S": _sum, "CO": _carry},
    "srpl_fa_unbuffered": {"S": _sum, "CO": _carry},
    "srpl_fa_two_level": {"S": _sum, "CO": _carry},
}


class ModelError(Exception):
    pass


def legal_vectors(inputs):
    rails = [name for name in inputs if not name.endswith("_N")]
    for name in inputs:
        if name.endswith("_N") and name[:-2] not in rails:
            raise ModelError(f"input {name} has no true rail")
    for values in product((0, 1), repeat=len(rails)):
        vector = dict(zip(rails, values))
        vector.update({f"{name}_N": 1 - value for name, value in vector.items() if f"{name}_N" in inputs})
        yield vector


def evaluate(networks, vector):
    # networks are evaluated in order, so a later level reads the nodes of an earlier one
    vector = dict(vector)
    outputs = {}
    for node, branches in networks.items():
        driven = set()
        for branch in branches:
            if not (isinstance(branch, (tuple, list)) and len(branch) == 2):
                raise ModelError(f"branch {branch!r} of {node} is not a (control, pass) pair")
            control, source = branch
            for signal in (control, source):
                if signal not in vector:
                    raise ModelError(f"branch {branch!r} of {node} names unknown signal {signal!r}")
            if vector[control] is None:
                driven.add(None)
            elif vector[control]:
                driven.add(vector[source])
        outputs[node] = driven.pop() if len(driven) == 1 and None not in driven else None
        vector[node] = outputs[node]
    return outputs


def pins(topology, nodes):
    # an output inverter turns the opposite latch node into the pin
    if not topology.buffers:
        return nodes
    outputs = {}
    for pin, node in topology.buffers.items():
        value = nodes.get(node)
        outputs[pin] = None if value is None else 1 - value
    return outputs


def respond(topology, vector):
    """Pin values of a cell for one legal input vector, from its pass networks."""
    return pins(topology, evaluate(topology.networks, vector))


def mismatches(topology_name, networks=None):
    topology = TOPOLOGIES[topology_name]()
    networks = topology.networks if networks is None else networks
    if not isinstance(networks, dict) or not networks:
        raise ModelError("network description is empty or not a mapping")
    functions = FUNCTIONS[topology_name]
    rails = [name for name in topology.inputs if not name.endswith("_N")]
    found = []
    for vector in legal_vectors(topology.inputs):
        nodes = evaluate(networks, vector)
        outputs = pins(topology, nodes)
        for output, function in functions.items():
            expected = function(*(vector[name] for name in rails))
            got = (outputs.get(output), outputs.get(f"{output}_N"))
            if got != (expected, 1 - expected):
                found.append((dict(vector), output, expected, got))
    return found
