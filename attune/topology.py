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

    @property
    def gate_inputs(self):
        """The inputs that reach transistor gates and no source or drain."""
        channels = {net for device in self.devices for net in (device.drain, device.source)}
        gates = {device.gate for device in self.devices}
        return tuple(name for name in self.inputs if name in gates and name not in channels)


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


def _fa_networks(xor, xor_n, sum_, sum_n, carry, carry_n):
    # A ^ B restored first; its latch nodes control one pass level each for sum and carry
    return {
        xor: [("A_N", "B"), ("A", "B_N")],
        xor_n: [("A_N", "B_N"), ("A", "B")],
        sum_: [(xor_n, "CI"), (xor, "CI_N")],
        sum_n: [(xor_n, "CI_N"), (xor, "CI")],
        carry: [(xor_n, "A"), (xor, "CI")],
        carry_n: [(xor_n, "A_N"), (xor, "CI_N")],
    }


FA_PORTS = (("A", "A_N", "B", "B_N", "CI", "CI_N"), ("S", "S_N", "CO", "CO_N"))


def srpl_fa():
    networks = _fa_networks("H", "H_N", "SL", "SL_N", "CL", "CL_N")
    return Topology(
        "srpl_fa",
        *FA_PORTS,
        _pass_devices(networks)
        + _latch("H", "H_N")
        + _latch("SL", "SL_N")
        + _latch("CL", "CL_N")
        + _buffer("S", "SL_N")
        + _buffer("S_N", "SL")
        + _buffer("CO", "CL_N")
        + _buffer("CO_N", "CL"),
        networks,
        {"S": "SL_N", "S_N": "SL", "CO": "CL_N", "CO_N": "CL"},
    )


def srpl_fa_unbuffered():
    networks = _fa_networks("H", "H_N", "S", "S_N", "CO", "CO_N")
    return Topology(
        "srpl_fa_unbuffered",
        *FA_PORTS,
        _pass_devices(networks) + _latch("H", "H_N") + _latch("S", "S_N") + _latch("CO", "CO_N"),
        networks,
        {},
    )


def srpl_fa_two_level():
    # the SRPL paper's form: B and CI meet in an unlatched first level, A selects in the second
    networks = {
        "T": [("B_N", "CI"), ("B", "CI_N")],
        "T_N": [("B_N", "CI_N"), ("B", "CI")],
        "G": [("B", "B"), ("B_N", "CI")],
        "K": [("B", "CI"), ("B_N", "B")],
        "G_N": [("B", "B_N"), ("B_N", "CI_N")],
        "K_N": [("B", "CI_N"), ("B_N", "B_N")],
        "S": [("A_N", "T"), ("A", "T_N")],
        "S_N": [("A_N", "T_N"), ("A", "T")],
        "CO": [("A", "G"), ("A_N", "K")],
        "CO_N": [("A", "G_N"), ("A_N", "K_N")],
    }
    devices = []
    for out, branches in networks.items():
        size = "pass_far" if out in ("T", "T_N", "G", "K", "G_N", "K_N") else "pass"
        for index, (control, source) in enumerate(branches):
            devices.append(Device(f"pass_{out}_{index}", "nmos", out, control, source, size))
    return Topology(
        "srpl_fa_two_level",
        *FA_PORTS,
        tuple(devices) + _latch("S", "S_N") + _latch("CO", "CO_N"),
        networks,
        {},
    )


def srpl_in():
    # Y through two inverters, Y_N through an always-on transmission gate and one inverter,
    # so that both outputs pass two stages of about equal delay
    return Topology(
        "srpl_in",
        ("A",),
        ("Y", "Y_N"),
        (
            Device("first_n", "nmos", "X", "A", "VSS", "first_n"),
            Device("first_p", "pmos", "X", "A", "VDD", "first_p"),
            Device("gate_n", "nmos", "T", "VDD", "A", "gate_n"),
            Device("gate_p", "pmos", "T", "VSS", "A", "gate_p"),
        )
        + _buffer("Y", "X")
        + _buffer("Y_N", "T"),
        {},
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
    "srpl_fa": srpl_fa,
    "srpl_fa_unbuffered": srpl_fa_unbuffered,
    "srpl_fa_two_level": srpl_fa_two_level,
    "srpl_in": srpl_in,
    "srpl_xor2": srpl_xor2,
    "srpl_xor2_unbuffered": srpl_xor2_unbuffered,
    "inv": inv,
    "tap": tap,
}


def size_keys():
    return {name: sorted({device.size for device in build().devices}) for name, build in TOPOLOGIES.items()}
