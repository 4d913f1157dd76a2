import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from attune.lef import LefError, write_lef

ROOT = Path(__file__).resolve().parent.parent
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}

BOUNDARY = [((189, 4), (0, 0, 1440, 3360))]
RAILS = [
    ((8, 0), (0, 3140, 1440, 3580)),
    ((8, 2), (0, 3140, 1440, 3580)),
    ((8, 0), (0, -220, 1440, 220)),
    ((8, 2), (0, -220, 1440, 220)),
]
RAIL_LABELS = [((8, 25), "VDD", 720, 3360), ((8, 25), "VSS", 720, 0)]
SIGNALS = [
    ((8, 0), (200, 1400, 500, 1800)),
    ((8, 2), (200, 1400, 500, 1800)),
    ((8, 0), (900, 600, 1100, 2800)),
    ((8, 2), (900, 1400, 1100, 1800)),
    # joined to Y, so it belongs to the Y port
    ((8, 0), (1100, 2600, 1300, 2800)),
    ((8, 0), (200, 2200, 400, 2600)),
    ((10, 0), (600, 1000, 800, 2000)),
]
SIGNAL_LABELS = [((8, 25), "A", 350, 1600), ((8, 25), "Y", 1000, 1600)]

INVERTER_LEF = """\
# written by attune build from attune_inv_x1 in cell.gds
MACRO attune_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_inv_x1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.400 0.500 1.800 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.900 0.600 1.100 2.600 ;
        RECT 0.900 2.600 1.300 2.800 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.140 1.440 3.580 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 2.200 0.400 2.600 ;
    LAYER Metal2 ;
      RECT 0.600 1.000 0.800 2.000 ;
  END
END attune_inv_x1
"""


def draw(directory, shapes, labels, cell="attune_inv_x1"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for layer, string, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.Text(string, x, y))
    path = directory / "cell.gds"
    layout.write(str(path))
    return path


def inverter(directory):
    return draw(directory, BOUNDARY + RAILS + SIGNALS, RAIL_LABELS + SIGNAL_LABELS)


def test_inverter(tmp_path):
    assert write_lef(inverter(tmp_path), "attune_inv_x1", directions=DIRECTIONS) == INVERTER_LEF


def test_tap_has_only_rails(tmp_path):
    text = write_lef(draw(tmp_path, BOUNDARY + RAILS, RAIL_LABELS, "attune_tap"), "attune_tap")
    assert [line.strip() for line in text.splitlines() if line.strip().startswith("PIN")] == ["PIN VDD", "PIN VSS"]
    assert "OBS" not in text
    assert "SITE attune_site ;" in text


def test_openroad_reads_macro(tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    lef = tmp_path / "attune_inv_x1.lef"
    lef.write_text(write_lef(inverter(tmp_path), "attune_inv_x1", directions=DIRECTIONS))
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {TECH_LEF}\n"
        f"read_lef {ROOT / 'lef/attune_site.lef'}\n"
        f"read_lef {lef}\n"
        "set master [[ord::get_db] findMaster attune_inv_x1]\n"
        'puts "site [[$master getSite] getName] size [$master getWidth] [$master getHeight]"\n'
        "foreach term [$master getMTerms] { puts \"pin [$term getName] [$term getIoType] [$term getSigType]\" }\n"
    )
    result = subprocess.run(
        ["openroad", "-exit", "-no_init", "-no_splash", str(script)],
        capture_output=True, text=True, timeout=60,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    assert "site attune_site size 1440 3360" in output
    assert sorted(line for line in output.splitlines() if line.startswith("pin ")) == [
        "pin A INPUT SIGNAL",
        "pin VDD INOUT POWER",
        "pin VSS INOUT GROUND",
        "pin Y OUTPUT SIGNAL",
    ]


def test_missing_file(tmp_path):
    with pytest.raises(LefError, match="cell.gds: file not found"):
        write_lef(tmp_path / "cell.gds", "attune_inv_x1", directions=DIRECTIONS)


def test_garbled_file(tmp_path):
    path = inverter(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(LefError, match="cannot read GDS"):
        write_lef(path, "attune_inv_x1", directions=DIRECTIONS)


def test_wrong_cell(tmp_path):
    with pytest.raises(LefError, match="no cell named attune_tap"):
        write_lef(inverter(tmp_path), "attune_tap")


@pytest.mark.parametrize(
    "shapes, labels, message",
    [
        (RAILS + SIGNALS, RAIL_LABELS + SIGNAL_LABELS, "no prBoundary"),
        (BOUNDARY + RAILS + SIGNALS, RAIL_LABELS + SIGNAL_LABELS[:1], r"pin shape at .* has no label"),
        (BOUNDARY + RAILS + SIGNALS, RAIL_LABELS + SIGNAL_LABELS + [((8, 25), "Z", 1000, 1700)], "labels Y, Z"),
        (BOUNDARY + RAILS + SIGNALS, RAIL_LABELS + SIGNAL_LABELS + [((8, 25), "B", 300, 2400)], "label B lies outside"),
        (BOUNDARY + RAILS + SIGNALS, RAIL_LABELS + SIGNAL_LABELS + [((10, 25), "B", 700, 1500)], "label B on layer 10/25"),
        (BOUNDARY + RAILS + SIGNALS + [((8, 0), (500, 1500, 900, 1700))], RAIL_LABELS + SIGNAL_LABELS, "joins pins A and Y"),
        (BOUNDARY + RAILS, RAIL_LABELS, "has no pin A, Y"),
    ],
    ids=["boundary", "unlabelled pin", "two labels", "stray label", "label layer", "shorted pins", "pin not drawn"],
)
def test_bad_drawing(tmp_path, shapes, labels, message):
    with pytest.raises(LefError, match=message):
        write_lef(draw(tmp_path, shapes, labels), "attune_inv_x1", directions=DIRECTIONS)


def test_missing_direction(tmp_path):
    with pytest.raises(LefError, match="no direction given for pin Y"):
        write_lef(inverter(tmp_path), "attune_inv_x1", directions={"A": "INPUT"})


# a cell of two sites more, whose pin A reaches Metal2 through Via1, once directly and once
# by way of Metal1 away from the pin
WIDE = [((189, 4), (0, 0, 2880, 3360))] + [
    ((8, 0), (0, 3140, 2880, 3580)),
    ((8, 2), (0, 3140, 2880, 3580)),
    ((8, 0), (0, -220, 2880, 220)),
    ((8, 2), (0, -220, 2880, 220)),
]
WIDE_LABELS = [((8, 25), "VDD", 1440, 3360), ((8, 25), "VSS", 1440, 0), ((8, 25), "A", 350, 1600), ((8, 25), "Y", 2500, 1600)]
PIN_NET = [
    ((8, 0), (200, 1400, 500, 1800)),
    ((8, 2), (200, 1400, 500, 1800)),
    ((8, 0), (2400, 600, 2600, 2800)),
    ((8, 2), (2400, 1400, 2600, 1800)),
    ((19, 0), (255, 1505, 445, 1695)),
    ((10, 0), (200, 1450, 1000, 1750)),
    ((19, 0), (805, 1505, 995, 1695)),
    ((8, 0), (700, 1400, 1100, 2600)),
    ((19, 0), (805, 2305, 995, 2495)),
    ((10, 0), (700, 2250, 1100, 2550)),
]
INTERNAL_NET = [
    ((8, 0), (1500, 600, 1700, 2800)),
    ((19, 0), (1505, 1005, 1695, 1195)),
    ((10, 0), (1300, 1000, 2000, 1200)),
    ((10, 0), (1300, 2800, 2200, 3000)),
]


def section(text, start, end):
    lines = text.splitlines()
    first = lines.index(start)
    return lines[first:lines.index(end, first) + 1]


def test_pin_net_metal2_is_port(tmp_path):
    text = write_lef(draw(tmp_path, WIDE + PIN_NET + INTERNAL_NET, WIDE_LABELS), "attune_inv_x1", directions=DIRECTIONS)
    assert [line.strip() for line in section(text, "  PIN A", "  END A")[3:-1]] == [
        "PORT",
        "LAYER Metal1 ;",
        "RECT 0.200 1.400 0.500 1.800 ;",
        "LAYER Via1 ;",
        "RECT 0.255 1.505 0.445 1.695 ;",
        "RECT 0.805 1.505 0.995 1.695 ;",
        "RECT 0.805 2.305 0.995 2.495 ;",
        "LAYER Metal2 ;",
        "RECT 0.200 1.450 1.000 1.750 ;",
        "RECT 0.700 2.250 1.100 2.550 ;",
        "END",
    ]
    assert "LAYER Metal2 ;" not in section(text, "  PIN Y", "  END Y")


def test_cuts_are_given(tmp_path):
    # a routed slice put a router via on and 0.05 um beside the adder's own Via1 (V1.a, V1.b), so the
    # cuts of a pin's net go into its port and the others into OBS
    text = write_lef(draw(tmp_path, WIDE + PIN_NET + INTERNAL_NET, WIDE_LABELS), "attune_inv_x1", directions=DIRECTIONS)
    obstruction = [line.strip() for line in section(text, "  OBS", "  END")]
    assert obstruction[obstruction.index("LAYER Via1 ;") + 1] == "RECT 1.505 1.005 1.695 1.195 ;"
    assert "RECT 1.505 1.005 1.695 1.195 ;" not in section(text, "  PIN A", "  END A")


def test_internal_metal2_is_obstruction(tmp_path):
    text = write_lef(draw(tmp_path, WIDE + PIN_NET + INTERNAL_NET, WIDE_LABELS), "attune_inv_x1", directions=DIRECTIONS)
    obstruction = [line.strip() for line in section(text, "  OBS", "  END")]
    metal2 = obstruction[obstruction.index("LAYER Metal2 ;") + 1:-1]
    assert sorted(metal2) == ["RECT 1.300 1.000 2.000 1.200 ;", "RECT 1.300 2.800 2.200 3.000 ;"]
    # Metal1 away from the pin stays an obstruction, also where Metal2 joins it to the pin
    assert "RECT 0.700 1.400 1.100 2.600 ;" in obstruction
    assert "RECT 1.500 0.600 1.700 2.800 ;" in obstruction


def test_metal2_without_via_is_obstruction(tmp_path):
    shapes = WIDE + [shape for shape in PIN_NET if shape[0] != (19, 0)] + INTERNAL_NET
    text = write_lef(draw(tmp_path, shapes, WIDE_LABELS), "attune_inv_x1", directions=DIRECTIONS)
    assert "LAYER Metal2 ;" not in section(text, "  PIN A", "  END A")
    assert "RECT 0.200 1.450 1.000 1.750 ;" in [line.strip() for line in section(text, "  OBS", "  END")]


def test_metal2_joining_pins(tmp_path):
    shapes = WIDE + PIN_NET + [((10, 0), (900, 2300, 2600, 2500)), ((19, 0), (2405, 2305, 2595, 2495))]
    with pytest.raises(LefError, match="Metal2 joins pins A and Y"):
        write_lef(draw(tmp_path, shapes, WIDE_LABELS), "attune_inv_x1", directions=DIRECTIONS)
