import os
import tomllib
from pathlib import Path

GRID_UM = 0.005
MIN_WIDTH_UM = 0.15
KIT = "ihp-sg13g2"
WRITERS = ("pdkmaster", "klayout")

TEMPLATE_KEYS = {
    "row": {"height", "tracks", "track_pitch", "site", "site_width"},
    "rails": {"layer", "width"},
    "wells": {"nwell_bottom", "psd_bottom", "psd_top", "nwell_top"},
}


class TableError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def load_template(path="template.toml"):
    data = _read(path)
    for section, fields in data.items():
        if section not in TEMPLATE_KEYS:
            raise TableError(f"{path}: unknown section [{section}]")
        for key in fields:
            if key not in TEMPLATE_KEYS[section]:
                raise TableError(f"{path}: unknown key {section}.{key}")
    for section, keys in TEMPLATE_KEYS.items():
        for key in keys:
            if key not in data.get(section, {}):
                raise TableError(f"{path}: missing key {section}.{key}")
    row = data["row"]
    if abs(row["tracks"] * row["track_pitch"] - row["height"]) > 1e-9:
        raise TableError(f"{path}: row.height is not row.tracks times row.track_pitch")
    return data


def load_sizes(path, topology_devices):
    data = _read(path)
    topology = data.get("topology")
    if topology not in topology_devices:
        raise TableError(f"{path}: topology {topology!r} is not one of {sorted(topology_devices)}")
    writer = data.get("writer")
    if writer not in WRITERS:
        raise TableError(f"{path}: writer {writer!r} is not one of {list(WRITERS)}")
    devices = data.get("devices", {})
    for key in topology_devices[topology]:
        if key not in devices:
            raise TableError(f"{path}: devices.{key} is missing")
    for key, size in devices.items():
        if key not in topology_devices[topology]:
            raise TableError(f"{path}: devices.{key} is not a size key of {topology}")
        width = size.get("width")
        fingers = size.get("fingers", 1)
        if not isinstance(width, (int, float)) or width < MIN_WIDTH_UM:
            raise TableError(f"{path}: devices.{key}.width {width} is under {MIN_WIDTH_UM} um")
        if not on_grid(width):
            raise TableError(f"{path}: devices.{key}.width {width} is off the {GRID_UM} um grid")
        if not isinstance(fingers, int) or fingers < 1:
            raise TableError(f"{path}: devices.{key}.fingers {fingers} is not a positive whole number")
    return data


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT: not set")
    if kit != KIT:
        raise TableError(f"kit {kit!r}: only {KIT} is supported")
    path = Path(root) / kit
    if not path.is_dir():
        raise TableError(f"PDK_ROOT: {path} does not exist")
    return path
