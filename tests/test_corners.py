import tomllib
from itertools import permutations
from pathlib import Path

import pytest

from attune.corners import CORNERS, LibertyError, choose, liberty_path, load
from liberty_cases import corner_text, inverter_only_text, liberty_text

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "liberty"


def write(folder, name, arcs):
    path = folder / f"{name}.lib"
    path.write_text(liberty_text(name, arcs))
    return path


def inverter(rise, fall):
    return {"attune_inv_x1": [("A", "Y", None, "negative_unate", rise, fall)]}


def xor2(rise, fall):
    return {"attune_srpl_xor2_x1": [("A", "Y", "!B", "positive_unate", rise, fall)]}


def test_committed_cases_are_current():
    for corner in CORNERS:
        assert liberty_path(LIBERTY, corner).read_text() == corner_text(corner), corner
    assert (CASES / "liberty_inverter_only.lib").read_text() == inverter_only_text()


def test_corners_follow_the_limits():
    limits = tomllib.loads((ROOT / "signoff" / "attune.limits.toml").read_text())
    assert sorted(CORNERS) == sorted(corner["name"] for corner in limits["corner"])


def test_arc_given_twice_is_refused(tmp_path):
    first = write(tmp_path, "first", inverter(0.5, 0.3))
    second = write(tmp_path, "second", {"attune_inv_x1": [("A", "Y", None, "negative_unate", 0.5, 0.3)] * 2})
    with pytest.raises(LibertyError, match="their cells or arcs differ, for example at cell attune_inv_x1 arc A to Y"):
        choose([first, second], "slow")


def test_load_reads_every_arc():
    library = load(liberty_path(LIBERTY, "tt_1p20V_27C"))
    assert library.name == "attune_tt_1p20V_27C"
    assert library.cells == ("attune_tap", "attune_inv_x1", "attune_srpl_xor2_x1", "attune_srpl_fa_x1", "attune_srpl_in_x1")
    assert len(library.arcs) == 8

    arc = next(arc for arc in library.arcs if arc.cell == "attune_srpl_xor2_x1" and arc.when == "!B")
    assert (arc.related, arc.pin, arc.sense, arc.kind) == ("A", "Y", "positive_unate", "combinational")
    table = arc.tables["cell_rise"]
    assert table.slews == (0.02, 0.05, 0.1, 0.2, 0.4)
    assert table.loads == (0.001, 0.003, 0.01, 0.03, 0.1)
    assert table.at(2, 2) == 0.182
    assert table.at(4, 4) == pytest.approx(0.182 * 1.4 * 1.5)


def test_load_scales_picoseconds(tmp_path):
    path = tmp_path / "attune_ps.lib"
    path.write_text(liberty_text("attune_ps", inverter(31.0, 27.0)).replace('"1ns"', '"1ps"'))
    table = load(path).arcs[0].tables["cell_rise"]
    assert table.at(2, 2) == pytest.approx(0.031)


def test_table_without_index_takes_its_template(tmp_path):
    path = tmp_path / "attune_template.lib"
    text = liberty_text("attune_template", inverter(0.031, 0.027))
    head, tail = text.split("cell (attune_inv_x1)")
    tail = "\n".join(line for line in tail.splitlines() if "index_" not in line)
    path.write_text(head + "cell (attune_inv_x1)" + tail)
    assert load(path).arcs[0].tables["cell_fall"].loads == (0.001, 0.003, 0.01, 0.03, 0.1)


# ss at 1.08 V: the adder's A to S is 535 ps at -40 C against 499 ps at 125 C, while the
# XOR2 stand-in is slower at 125 C (531 against 504 ps), so only the library's largest arc
# delay makes -40 C the slow corner
@pytest.mark.parametrize("order", [("ss_1p08V_m40C", "ss_1p08V_125C"), ("ss_1p08V_125C", "ss_1p08V_m40C")], ids=["m40_first", "125_first"])
def test_measured_ss_corners(order):
    paths = [liberty_path(LIBERTY, corner) for corner in order]
    assert choose(paths, "slow") == liberty_path(LIBERTY, "ss_1p08V_m40C")
    assert choose(paths, "fast") == liberty_path(LIBERTY, "ss_1p08V_125C")

    # the XOR2 alone would choose the other way
    def xor2_largest(corner):
        library = load(liberty_path(LIBERTY, corner))
        return max(value for arc in library.arcs if arc.cell == "attune_srpl_xor2_x1" for row in arc.tables["cell_rise"].values for value in row)

    assert xor2_largest("ss_1p08V_125C") > xor2_largest("ss_1p08V_m40C")


@pytest.mark.parametrize("order", list(permutations(range(3))), ids=lambda order: "".join(map(str, order)))
def test_xor2_at_three_temperatures(tmp_path, order):
    # finding 7: the XOR2 at ss is 881 ps at -40 C, 835 ps at 27 C and 952 ps at 125 C
    cases = [("ss_m40C", 0.881), ("ss_27C", 0.835), ("ss_125C", 0.952)]
    paths = {name: write(tmp_path, name, xor2(rise, rise * 0.9)) for name, rise in cases}
    ordered = [paths[cases[index][0]] for index in order]
    assert choose(ordered, "slow") == paths["ss_125C"]
    assert choose(ordered, "fast") == paths["ss_27C"]


def test_sign_off_corners():
    paths = [liberty_path(LIBERTY, corner) for corner in CORNERS]
    assert choose(paths, "slow").name == "attune_ss_1p08V_m40C.lib"
    assert choose(paths, "fast").name == "attune_ff_1p32V_m40C.lib"
    assert choose(reversed(paths), "slow").name == "attune_ss_1p08V_m40C.lib"
    assert choose(reversed(paths), "fast").name == "attune_ff_1p32V_m40C.lib"


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_one_femtosecond_apart(tmp_path, reverse):
    lower = write(tmp_path, "lower", inverter(0.5, 0.3))
    upper = write(tmp_path, "upper", inverter(0.500001, 0.3))
    paths = [upper, lower] if reverse else [lower, upper]
    assert choose(paths, "slow") == upper
    assert choose(paths, "fast") == lower


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_tie_goes_to_the_next_largest_delay(tmp_path, reverse):
    # equal cell_rise tables hold the largest values of both; the cell_fall tables decide
    lower = write(tmp_path, "lower", inverter(0.5, 0.3))
    upper = write(tmp_path, "upper", inverter(0.5, 0.4))
    assert load(lower).delays()[0] == load(upper).delays()[0]
    paths = [upper, lower] if reverse else [lower, upper]
    assert choose(paths, "slow") == upper
    assert choose(paths, "fast") == lower


@pytest.mark.parametrize("which, other, tied, apart", [("slow", "fast", (0.5, 0.3), (0.2, 0.1)),
                                                      ("fast", "slow", (0.2, 0.1), (0.5, 0.3))])
def test_full_tie_is_refused(tmp_path, which, other, tied, apart):
    first = write(tmp_path, "first", inverter(*tied))
    second = write(tmp_path, "second", inverter(*tied))
    third = write(tmp_path, "third", inverter(*apart))
    for order in ([third, first, second], [first, second, third]):
        with pytest.raises(LibertyError, match=f"first.lib and .*second.lib: every arc delay is equal, so neither is the {which} corner"):
            choose(order, which)

    # a tie away from the chosen end does not matter
    assert choose([first, second, third], other) == third


def test_different_arcs_are_refused(tmp_path):
    first = write(tmp_path, "first", inverter(0.5, 0.3))
    second = write(tmp_path, "second", xor2(0.5, 0.3))
    with pytest.raises(LibertyError, match="first.lib and .*second.lib: their cells or arcs differ, for example at cell attune_inv_x1"):
        choose([first, second], "slow")


def test_different_when_is_refused(tmp_path):
    first = write(tmp_path, "first", xor2(0.5, 0.3))
    second = write(tmp_path, "second", {"attune_srpl_xor2_x1": [("A", "Y", "B", "negative_unate", 0.5, 0.3)]})
    with pytest.raises(LibertyError, match="their cells or arcs differ, for example at cell attune_srpl_xor2_x1 arc A to Y when !B"):
        choose([first, second], "slow")


def test_missing_file(tmp_path):
    present = write(tmp_path, "present", inverter(0.5, 0.3))
    with pytest.raises(LibertyError, match="absent.lib: cannot be read"):
        choose([present, tmp_path / "absent.lib"], "slow")


def test_garbled_file():
    with pytest.raises(LibertyError, match="liberty_garbled.lib: not a Liberty file the reader can parse"):
        choose([liberty_path(LIBERTY, "tt_1p20V_27C"), CASES / "liberty_garbled.lib"], "fast")


def test_garbled_number(tmp_path):
    path = tmp_path / "attune_number.lib"
    path.write_text(liberty_text("attune_number", inverter(0.031, 0.027)).replace('"0.0093, ', '"0.0093x, ', 1))
    with pytest.raises(LibertyError, match="attune_number.lib: cell attune_inv_x1 pin Y from A cell_rise values: '0.0093x' is not a number"):
        load(path)


def test_short_row(tmp_path):
    path = tmp_path / "attune_short.lib"
    path.write_text(liberty_text("attune_short", inverter(0.031, 0.027)).replace('"0.0093, ', '"', 1))
    with pytest.raises(LibertyError, match="attune_short.lib: .* cell_rise: values are 5 by 4 and 5 by 5, index_1 and index_2 give 5 by 5"):
        load(path)


def test_attribute_twice(tmp_path):
    path = tmp_path / "attune_twice.lib"
    path.write_text(liberty_text("attune_twice", xor2(0.5, 0.3)).replace('when : "!B";', 'when : "!B";\n        when : "B";'))
    with pytest.raises(LibertyError, match="attune_twice.lib: Expected to find exactly one attribute with name 'when'"):
        load(path)


def test_unknown_time_unit(tmp_path):
    path = tmp_path / "attune_unit.lib"
    path.write_text(liberty_text("attune_unit", inverter(0.031, 0.027)).replace('"1ns"', '"1fortnight"'))
    with pytest.raises(LibertyError, match="attune_unit.lib: time_unit '1fortnight'"):
        load(path)


def test_unknown_choice():
    with pytest.raises(ValueError, match="typical"):
        choose([liberty_path(LIBERTY, "tt_1p20V_27C")], "typical")
