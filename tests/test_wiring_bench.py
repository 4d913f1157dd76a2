import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from attune import wiring
from attune.bench import ADDER
from attune.wiring import read_netlist, summarise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "wiring_bench_fa.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{ADDER}.spice"
# the line that signoff reads as a figure
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")


def bench_entry():
    config = tomllib.loads((ROOT / "signoff" / "attune.toml").read_text())
    return next(bench for bench in config["bench"] if bench["name"] == "fa_wiring")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match and not match[3].strip(), f"not a figure line: {line!r}"
        found[match[1]] = float(match[2])
    return found


def run_bench(monkeypatch, capsys, netlist):
    if netlist is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status = wiring.main(["bench", ADDER])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return path


def test_bench_prints_the_hand_total(monkeypatch, capsys):
    # 0.11835 + 0.40127 + 0.00508 + 2 + 0.25699 fF, the five Cw lines of the case
    status, out, err = run_bench(monkeypatch, capsys, CASE)
    assert (status, err) == (0, "")
    assert figures(out) == {"wiring_fF": pytest.approx(2.78169, abs=5e-6)}


def test_bench_entry_names_the_cell_of_its_command():
    entry = bench_entry()
    assert entry["cell"] == ADDER
    assert entry["command"].split()[-2:] == ["bench", ADDER]
    assert entry["no_corners"]
    config = tomllib.loads((ROOT / "signoff" / "attune.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "fa_wiring")
    assert (row["figure"], row["max"], row["unit"]) == ("fa_wiring.wiring_fF", 9.18, "fF")


def no_capacitor(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith("C")))
    return path


def comments_only(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench fa_wiring\n")
    return path


@pytest.mark.parametrize("netlist, message", [
    (lambda tmp_path: None, "SIGNOFF_NETLIST is not set"),
    (lambda tmp_path: "", "SIGNOFF_NETLIST is not set"),
    (lambda tmp_path: tmp_path / "absent.spice", "absent.spice: the netlist named by SIGNOFF_NETLIST does not exist"),
    (lambda tmp_path: CASES / "wiring_xor2.spice", f"subcircuit attune_srpl_xor2_x1, where {ADDER} is expected"),
    (comments_only, "cells.spice: no subcircuit"),
    (lambda tmp_path: variant(tmp_path, "Cw3 h h_n 2e-15", "Cw3 h h_n 2x-15"), r"cells.spice:10: capacitor value '2x-15'"),
    # signoff writes bare farads, so a suffix is refused rather than read as farads
    (lambda tmp_path: variant(tmp_path, "Cw3 h h_n 2e-15", "Cw3 h h_n 2f"), r"cells.spice:10: capacitor value '2f'"),
    (lambda tmp_path: variant(tmp_path, "Cw3 h h_n 2e-15", "Cw3 h h_n nan"), r"cells.spice:10: capacitor value 'nan'"),
    (no_capacitor, f"subcircuit {ADDER} holds no capacitor"),
], ids=["unset", "empty", "missing", "other_cell", "no_subcircuit", "garbled_value", "suffix", "nan", "no_capacitor"])
def test_bench_fails_on_one_line(tmp_path, monkeypatch, capsys, netlist, message):
    status, out, err = run_bench(monkeypatch, capsys, netlist(tmp_path))
    assert status == 1
    assert out == ""
    assert err.count("\n") == 1 and err.startswith("wiring: ")
    assert re.search(message, err), err


def report_wiring(netlist):
    # the wiring column of the report's summary, with stand-in runs, since the column reads no run
    runs, results = [], {}
    for process, temp in wiring.POINTS:
        for variant_name, delay in (("extracted", 581.0), ("stripped", 332.0)):
            run = wiring.Run(ADDER, process, temp, 1.2, variant_name, Path(variant_name), "", (), variant_name)
            runs.append(run)
            results[run] = {"figures": {"flipped": 1, "swing": 1.0, "delay_ps": delay, "energy_fj": delay / 4},
                            "cpu_s": 1.0, "kept": False}
    rows = summarise([ADDER], {ADDER: netlist}, {ADDER: (59.67, Path("lef"))}, runs, results)
    return {row["wiring (fF)"] for row in rows}


@pytest.mark.extracted
def test_adder_figure_is_the_wiring_report_total(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED}: not built; make wiring runs signoff extract before this test"

    # the command exactly as signoff runs it, from the project's root
    environment = os.environ | {"SIGNOFF_NETLIST": str(EXTRACTED), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench_entry()["command"]], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figure = figures(done.stdout)["wiring_fF"]

    netlist = read_netlist(EXTRACTED, ADDER)
    assert report_wiring(netlist) == {f"{figure:.3f}"}
    assert figure == pytest.approx(netlist.wiring * 1e15, rel=1e-5)
    fields = [line.split() for line in EXTRACTED.read_text().splitlines()]
    plain = math.fsum(float(words[3]) for words in fields if words and words[0][0] in "cC")
    assert figure == pytest.approx(plain * 1e15, rel=1e-5)


@pytest.mark.extracted
def test_planner_estimate_within_a_factor_of_two_of_the_extraction():
    # the plan's wiring estimate from lengths by layer against the capacitors of the extracted adder; the
    # estimate has no coupling between nets, so it lies under the extraction (16.25 against 24.15 fF at
    # the make wiring run of 2026-12-24), and twice or half of it falls outside
    from attune.floorplan import plan_cell

    assert EXTRACTED.is_file(), f"{EXTRACTED}: not built; make wiring runs signoff extract before this test"
    sizes = tomllib.loads((ROOT / "sizes" / f"{ADDER}.toml").read_text())
    plan = plan_cell(ADDER, tomllib.loads((ROOT / "template.toml").read_text()), sizes)
    estimate = math.fsum(plan.report["wiring_fF"].values())
    extracted = read_netlist(EXTRACTED, ADDER).wiring * 1e15
    assert 0.5 < estimate / extracted < 1, f"estimate {estimate:.3f} fF against {extracted:.3f} fF extracted"
