import os
import tomllib
from pathlib import Path

GRID_UM = 0.005
MIN_WIDTH_UM = 0.15
KIT = "ihp-sg13g2"
WRITERS = ("pdkmaster", "klayout")

# routing layers of cells and block, from the bottom
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TEMPLATE_KEYS = {
    "row": {"height", "tracks", "track_pitch", "site", "site_width"},
    "rails": {"layer", "width"},
    "wells": {"nwell_bottom", "psd_bottom", "psd_top", "nwell_top", "nwell_overhang", "psd_overhang"},
    "tap": {"tie_half", "implant_half"},
    "tracks": set(TRACK_LAYERS),
}
TRACK_KEYS = {"direction", "pitch", "offset"}
DIRECTIONS = ("horizontal", "vertical")
# the layers that cells draw on, whose tracks must survive a flipped or shifted cell
CELL_LAYERS = ("Metal1", "Metal2")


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


def write_atomic(path, text):
    # written beside the target and renamed, so an interrupted run leaves no half-written view
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def on_grid(value):
    return multiple(value, GRID_UM)


def multiple(value, unit):
    steps = value / unit
    return abs(steps - round(steps)) < 1e-6


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_template(path="template.toml"):
    data = _read(path)
    for section, fields in data.items():
        if section not in TEMPLATE_KEYS:
            raise TableError(f"{path}: unknown section [{section}]")
        if not isinstance(fields, dict):
            raise TableError(f"{path}: {section} is not a table")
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
    _check_tracks(path, data["tracks"], row)
    return data


def _check_tracks(path, tracks, row):
    for layer in TRACK_LAYERS:
        fields = tracks[layer]
        if not isinstance(fields, dict):
            raise TableError(f"{path}: tracks.{layer} is not a table")
        for key in fields:
            if key not in TRACK_KEYS:
                raise TableError(f"{path}: unknown key tracks.{layer}.{key}")
        for key in sorted(TRACK_KEYS):
            if key not in fields:
                raise TableError(f"{path}: missing key tracks.{layer}.{key}")
        direction, pitch, offset = fields["direction"], fields["pitch"], fields["offset"]
        if direction not in DIRECTIONS:
            raise TableError(f"{path}: tracks.{layer}.direction {direction!r} is not horizontal or vertical")
        if not _number(pitch) or pitch <= 0 or not on_grid(pitch):
            raise TableError(f"{path}: tracks.{layer}.pitch {pitch!r} is not a positive length on the {GRID_UM} um grid")
        if not _number(offset) or not 0 <= offset < pitch or not on_grid(offset):
            raise TableError(f"{path}: tracks.{layer}.offset {offset!r} is not on the {GRID_UM} um grid from 0 to under the pitch")

    # crossings need each layer at right angles to the one below
    for lower, upper in zip(TRACK_LAYERS, TRACK_LAYERS[1:]):
        if tracks[lower]["direction"] == tracks[upper]["direction"]:
            raise TableError(f"{path}: tracks.{upper}.direction is {tracks[upper]['direction']}, as on {lower} below it")

    if abs(tracks["Metal1"]["pitch"] - row["track_pitch"]) > 1e-9:
        raise TableError(f"{path}: tracks.Metal1.pitch {tracks['Metal1']['pitch']} differs from row.track_pitch {row['track_pitch']}")
    for layer in CELL_LAYERS:
        pitch, offset = tracks[layer]["pitch"], tracks[layer]["offset"]
        extent, name = (row["height"], "row.height") if tracks[layer]["direction"] == "horizontal" else (row["site_width"], "row.site_width")
        if not multiple(extent, pitch):
            raise TableError(f"{path}: tracks.{layer}.pitch {pitch} does not divide {name} {extent}")
        if not multiple(2 * offset, pitch):
            raise TableError(f"{path}: tracks.{layer}.offset {offset} is neither 0 nor half the pitch, so a flipped cell leaves the tracks")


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
