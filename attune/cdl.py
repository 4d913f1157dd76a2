from attune.topology import TOPOLOGIES

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTH = "130.00n"


def _nano(width_um):
    return f"{width_um * 1000:.2f}n"


def write_cdl(cell, sizes):
    topology = TOPOLOGIES[sizes["topology"]]()
    pins = " ".join(topology.ports)
    info = " ".join(
        [f"{pin}:I" for pin in topology.inputs]
        + [f"{pin}:O" for pin in topology.outputs]
        + ["VDD:B", "VSS:B"]
    )
    lines = [
        "* written by attune cdl from the topology and sizes/" + cell + ".toml",
        f".SUBCKT {cell} {pins}",
        f"*.PININFO {info}",
    ]
    number = 0
    for device in topology.devices:
        size = sizes["devices"][device.size]
        finger_width = size["width"] / size.get("fingers", 1)
        for _ in range(size.get("fingers", 1)):
            prefix = "MN" if device.kind == "nmos" else "MP"
            lines.append(
                f"{prefix}{number} {device.drain} {device.gate} {device.source} {device.bulk} "
                f"{MODELS[device.kind]} w={_nano(finger_width)} l={LENGTH} ng=1"
            )
            number += 1
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
