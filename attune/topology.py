from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    size: str

    @property
    def bulk(self):
        return "VSS" if self.kind == "nmos" else "VDD"


@dataclass(frozen=True)
class Topology:
    name: str
    inputs: tuple
    outputs: tuple
    devices: tuple
    # pass networks: latch node -> list of (control, pass) pairs
    networks: dict
    # output pin -> latch node whose inverse drives it; empty where latch nodes are the pins
    buffers: dict = None

    @property
    def ports(self):
        return self.inputs + self.outputs + ("VDD", "VSS")


def _latch(out, out_n):
    return (
        Device(f"latch_p_{out}", "pmos", out, out_n, "VDD", "latch_p"),
        Device(f"latch_n_{out}", "nmos", out, out_n, "VSS", "latch_n"),
        Device(f"latch_p_{out_n}", "pmos", out_n, out, "VDD", "latch_p"),
        Device(f"latch_n_{out_n}", "nmos", out_n, out, "VSS", "latch_n"),
    )


def _pass_devices(networks):
    devices = []
    for out, branches in networks.items():
        for index, (control, source) in enumerate(branches):
            devices.append(Device(f"pass_{out}_{index}", "nmos", out, control, source, "pass"))
    return tuple(devices)


def _buffer(out, node):
    return (
        Device(f"buffer_n_{out}", "nmos", out, node, "VSS", "buffer_n"),
        Device(f"buffer_p_{out}", "pmos", out, node, "VDD", "buffer_p"),
    )


def _xor2_networks(node, node_n):
    # B selects A_N or A onto the latch node
    return {
        node: [("B_N", "A"), ("B", "A_N")],
        node_n: [("B_N", "A_N"), ("B", "A")],
    }


def srpl_xor2():
    # latch nodes stay inside, and each pin is driven from the opposite node
    networks = _xor2_networks("L", "L_N")
    return Topology(
        "srpl_xor2",
        ("A", "A_N", "B", "B_N"),
        ("Y", "Y_N"),
        _pass_devices(networks) + _latch("L", "L_N") + _buffer("Y", "L_N") + _buffer("Y_N", "L"),
        networks,
        {"Y": "L_N", "Y_N": "L"},
    )


def srpl_xor2_unbuffered():
    networks = _xor2_networks("Y", "Y_N")
    return Topology(
        "srpl_xor2_unbuffered",
        ("A", "A_N", "B", "B_N"),
        ("Y", "Y_N"),
        _pass_devices(networks) + _latch("Y", "Y_N"),
        networks,
        {},
    )


def inv():
    return Topology(
        "inv",
        ("A",),
        ("Y",),
        (
            Device("n", "nmos", "Y", "A", "VSS", "n"),
            Device("p", "pmos", "Y", "A", "VDD", "p"),
        ),
        {},
        {},
    )


def tap():
    return Topology("tap", (), (), (), {}, {})


TOPOLOGIES = {
    "srpl_xor2": srpl_xor2,
    "srpl_xor2_unbuffered": srpl_xor2_unbuffered,
    "inv": inv,
    "tap": tap,
}


def size_keys():
    return {name: sorted({device.size for device in build().devices}) for name, build in TOPOLOGIES.items()}
