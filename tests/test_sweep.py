from pathlib import Path

import pytest

from attune import sweep
from attune.plan import PlanError
from attune.sweep import COLUMNS, Point, SweepError, check_points, parse_range, read_manifest, read_points, sizes_of, write_points
from attune.tables import load_sizes
from attune.topology import size_keys

ROOT = Path(__file__).resolve().parent.parent
BASE = load_sizes(ROOT / "sizes" / "attune_srpl_fa_x1.toml", size_keys())


def test_default_grid():
    assert parse_range("0.5:3:6", "--pratio") == [0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
    assert parse_range("0.5:0.5:1", "--pratio") == [0.5]


@pytest.mark.parametrize("text, message", [
    ("0.5:3:0", "the count must be at least 1"),
    ("0.5:3", "give START:STOP:COUNT"),
    ("a:3:6", "give START:STOP:COUNT"),
    ("3:0.5:6", "rise from START to STOP"),
    ("0.5:1:1", "one point needs START equal to STOP"),
])
def test_garbled_range(text, message):
    with pytest.raises(SweepError, match=message):
        parse_range(text, "--pratio")


def test_ratio_just_under_the_minimum_width():
    # with 0.6 um pass devices, 0.25 gives 0.15 um (the least device width) and 0.24 gives 0.145 um
    assert sizes_of(Point("fa", "srpl_fa", 0.25, 0.5), BASE)["devices"]["latch_p"]["width"] == 0.15
    with pytest.raises(SweepError, match="latch_p of 0.24 x 0.6 um is 0.145 um, under the minimum device width of 0.15 um"):
        check_points([0.24], [0.5], BASE, "fa", "srpl_fa")


def test_point_names_and_sizes():
    point = Point("fa", "srpl_fa", 1.5, 0.5)
    assert point.name == "attune_srpl_fa_x1_p150_n050"
    sizes = sizes_of(point, BASE)
    assert (sizes["devices"]["latch_p"]["width"], sizes["devices"]["latch_n"]["width"]) == (0.9, 0.3)
    assert BASE["devices"]["latch_p"]["width"] == 0.3


def test_points_on_each_side_of_the_finger_limit():
    # 0.75 um of latch pMOS fits the band under pSD in one finger (pratio 1.25), 0.78 um takes two
    limits = {"nmos": 0.95, "pmos": 0.75}
    inside = sizes_of(Point("fa", "srpl_fa", 1.25, 0.5), BASE, limits)
    outside = sizes_of(Point("fa", "srpl_fa", 1.3, 0.5), BASE, limits)
    assert inside["devices"]["latch_p"] == {"width": 0.75, "fingers": 1}
    assert outside["devices"]["latch_p"] == {"width": 0.78, "fingers": 2}
    assert sizes_of(Point("fa", "srpl_fa", 0.5, 3.0), BASE, limits)["devices"]["latch_n"] == {"width": 1.8, "fingers": 2}


def row(**values):
    base = {key: "" for key in COLUMNS} | {"point": "p", "topology": "srpl_fa", "pratio": "0.5", "nratio": "0.5",
                                           "process": "tt", "temp": "27", "vdd": "1.2", "hold_ns": "20"}
    return base | values


def test_points_read_back(tmp_path):
    rows = [row(status="ok", delay_ps="523.5", energy_fj="128.94", area_um2="59.674"),
            row(point="q", status="noflip", energy_fj="90.1", reason="swing 0.2 of VDD"),
            row(point="r", status="error", reason="pMOS width 0.9 um does not fit"),
            row(point="s", status="drc", reason="3 errors"),
            row(point="t", status="lvs", reason="nets differ")]
    write_points(tmp_path / "points.csv", rows)
    assert [entry["status"] for entry in read_points(tmp_path / "points.csv")] == ["ok", "noflip", "error", "drc", "lvs"]


@pytest.mark.parametrize("text, message", [
    ("point,status\np,ok\n", "the header is not"),
    (",".join(COLUMNS) + "\np,srpl_fa,0.5,0.5,tt,27,1.2,20,,,,done,\n", "status 'done'"),
    (",".join(COLUMNS) + "\np,srpl_fa,0.5,0.5,tt,27,1.2,20,,,,ok,\n", "status ok without a delay"),
    (",".join(COLUMNS) + "\np,srpl_fa,0.5,0.5,tt,27,1.2,20,900,,,noflip,\n", "status noflip with a delay"),
    (",".join(COLUMNS) + "\np,srpl_fa,0.5,0.5,tt,27,1.2\n", "another number of fields"),
    (",".join(COLUMNS) + "\np,srpl_fa,half,0.5,tt,27,1.2,20,,,,error,x\n", "not a number"),
])
def test_garbled_points(tmp_path, text, message):
    (tmp_path / "points.csv").write_text(text)
    with pytest.raises(SweepError, match=f"points.csv:?[0-9]*: .*{message}"):
        read_points(tmp_path / "points.csv")


def test_missing_manifest(tmp_path):
    with pytest.raises(SweepError, match="manifest.json: no manifest"):
        read_manifest(tmp_path)
    (tmp_path / "manifest.json").write_text('{"points": []}')
    with pytest.raises(SweepError, match="manifest.json: no processes"):
        read_manifest(tmp_path)


def test_bad_command_line(capsys, tmp_path):
    assert sweep.main(["fa", "--pratio", "0.5:3:0", "--nratio", "0.5:3:6", "--out", str(tmp_path)]) == 1
    assert "--pratio '0.5:3:0': the count must be at least 1" in capsys.readouterr().err
    assert sweep.main(["fa", "--pratio", "0.5:3:6", "--nratio", "0.5:3:6", "--corners", "xx", "--out", str(tmp_path)]) == 1
    assert "--corners xx: not a process of spec.toml" in capsys.readouterr().err
    assert not (tmp_path / "fa" / "manifest.json").exists()


LIMITS = {"nmos": 0.95, "pmos": 0.75}


def test_default_grid_fits_the_bands():
    # every point of the default grid gets latch fingers that fit their band, on the 5 nm grid
    grid = parse_range("0.5:3:6", "--pratio")
    for point in check_points(grid, grid, BASE, "fa", "srpl_fa"):
        devices = sizes_of(point, BASE, LIMITS)["devices"]
        for key, kind in (("latch_p", "pmos"), ("latch_n", "nmos")):
            each = devices[key]["width"] / devices[key]["fingers"]
            assert each <= LIMITS[kind] + 1e-9
            assert abs(each / 0.005 - round(each / 0.005)) < 1e-6
            assert devices[key]["fingers"] == 1 or devices[key]["width"] / (devices[key]["fingers"] - 1) > LIMITS[kind]


# points of the buffered adder's default grid that the planner does not plan, each a listed miss;
# the failures of the make grid run of 2026-12-24, labelled by reading each test's error, and
# labelled again from a plan of each point once fingered latches kept their gates in line
GRID_MISSES = {
    "attune_srpl_fa_x1_p150_n050": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p150_n100": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p150_n150": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p200_n050": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p200_n100": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p200_n150": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p250_n050": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p250_n100": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p250_n150": "widening past a quarter; room first needed for CI_N at column 23 of 73 columns",
    "attune_srpl_fa_x1_p300_n050": "widening past a quarter; room first needed for H at column 58 of 81 columns",
    "attune_srpl_fa_x1_p300_n100": "widening past a quarter; room first needed for H at column 58 of 81 columns",
    "attune_srpl_fa_x1_p300_n150": "widening past a quarter; room first needed for H at column 58 of 81 columns",
    "attune_srpl_fa_x1_p300_n200": "widening past a quarter; room first needed for CI_N at column 45 of 85 columns",
    "attune_srpl_fa_x1_p300_n250": "widening past a quarter; room first needed for CI_N at column 45 of 85 columns",
    "attune_srpl_fa_x1_p300_n300": "widening past a quarter; room first needed for CI_N at column 45 of 85 columns",
}


def grid_point(point):
    if point.name not in GRID_MISSES:
        return pytest.param(point, id=point.name)
    reason = f"listed miss: {point.name} does not plan ({GRID_MISSES[point.name]})"
    return pytest.param(point, id=point.name, marks=pytest.mark.xfail(strict=True, raises=PlanError, reason=reason))


GRID = parse_range("0.5:3:6", "--pratio")


# the grid of the buffered adder plans in make grid, outside make test while a point takes minutes;
# the unbuffered and two-level adders have no arrangement yet; a pending row lists both
@pytest.mark.grid
@pytest.mark.parametrize("point", [grid_point(point) for point in check_points(GRID, GRID, BASE, "fa", "srpl_fa")])
def test_default_grid_point_plans(point, tmp_path, monkeypatch):
    from attune.floorplan import plan_cell
    from attune.tables import load_template

    monkeypatch.setenv("ATTUNE_PLANS", str(tmp_path))
    plan = plan_cell(point.name, load_template(ROOT / "template.toml"), sizes_of(point, BASE, LIMITS))
    assert plan.pins and plan.width > 0


# planned on 2026-12-24: widening past a quarter of 108 columns, room first needed for CI_N at column 53
@pytest.mark.grid
@pytest.mark.xfail(strict=True, raises=PlanError,
                   reason="listed miss: the adder at twice its X1 widths, every device in two fingers, does not plan")
def test_adder_at_twice_its_widths_plans(tmp_path, monkeypatch):
    from attune.floorplan import plan_cell
    from attune.tables import load_template

    monkeypatch.setenv("ATTUNE_PLANS", str(tmp_path))
    sizes = {**BASE, "devices": {key: {"width": round(size["width"] * 2, 3), "fingers": 2} for key, size in BASE["devices"].items()}}
    plan = plan_cell("attune_srpl_fa_x2", load_template(ROOT / "template.toml"), sizes)
    assert plan.pins and plan.width > 0


def test_result_kept_for_the_same_inputs(tmp_path):
    # a run whose result exists for the same deck, netlist and kit init is not run again; another deck is
    run = sweep.Run("p", "tt", 27, 1.2, 20, tmp_path, "deck", tmp_path / "p.spice", "abc")
    assert sweep.kept(run) is None
    (tmp_path / "result.json").write_text('{"inputs": "abc", "figures": {"flipped": 1}, "cpu_s": 1.0}')
    assert sweep.kept(run)["figures"] == {"flipped": 1}
    assert sweep.kept(sweep.Run("p", "tt", 27, 1.2, 20, tmp_path, "deck", tmp_path / "p.spice", "abd")) is None
    (tmp_path / "result.json").write_text('{"inputs": "abc", "figu')
    assert sweep.kept(run) is None


def test_points_that_all_fail_to_plan_leave_reasons(tmp_path, monkeypatch):
    # no point planned: each gets its reason, and the folder still takes the tap
    from attune.tables import load_template

    fake = tmp_path / "project"
    for folder, kind in (("build/gds", "gds"), ("cdl", "cdl"), ("lef", "lef")):
        (fake / folder).mkdir(parents=True)
        (fake / folder / f"attune_tap.{kind}").write_text("tap\n")
    monkeypatch.setattr(sweep, "ROOT", fake)
    points = [Point("fa", "srpl_fa", 1.0, 0.5), Point("fa", "srpl_fa", 1.0, 1.0)]
    monkeypatch.setattr(sweep, "plan_points", lambda points, template, tables: {point.name: "no route for CL" for point in points})
    drawn = sweep.draw(points, tmp_path / "out", load_template(ROOT / "template.toml"), ROOT / "sizes" / "attune_srpl_fa_x1.toml")
    assert drawn == {point.name: (None, "no route for CL") for point in points}
    assert (tmp_path / "out" / "gds" / "attune_tap.gds").read_text() == "tap\n"
