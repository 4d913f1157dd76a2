import argparse
import csv
import hashlib
import os
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from attune import bench
from attune.bench import (
    ADDER, ROOT, TRUTH_EDGE_NS, TRUTH_GRID_NS, TRUTH_HOLD_NS, BenchError, Truth, control, instance_line, pwl,
    rails, read_table, settle, spec, truth_instances, vectors, wave,
)

# sign-off corners and their temperatures; the supply comes from spec.toml
CORNERS = {"tt": 27, "ss": 125, "sf": -40, "ff": -40}
LEADING = ("true", "complement")
INPUTS = ("a", "b", "ci")
VARIANT = "ideal"
OUTPUT = "fa_skew.txt"

COARSE_PS = 100
FINE_PS = 10
TOP_PS = 2000
JOBS = 3

OUT = ROOT / "build" / "skew_limit"
NETLIST = ROOT / "build" / "extracted" / f"{ADDER}.spice"
FIELDS = ("corner", "vdd", "temp_c", "leading", "skew_ps", "mismatches", "swing", "cpu_s", "inputs")


def ideal_instances(cell=ADDER):
    # Truth's input-cell variant with its input cells left out, so sources drive the adder pins
    return [instance for instance in truth_instances(cell, bench.INPUT, VARIANT) if instance.role != "driver"]


class SkewedTruth(Truth):
    def __init__(self, skew_ps, leading, cell=ADDER, hold_ns=TRUTH_HOLD_NS):
        if leading not in LEADING:
            raise BenchError(f"leading rail {leading!r} is neither of {', '.join(LEADING)}")
        if skew_ps < 0:
            raise BenchError(f"skew {skew_ps} ps is negative")
        super().__init__(cell, hold_ns=hold_ns)
        self.skew_ps = skew_ps
        self.leading = leading

        # Truth judges each of its variants; this bench has one, filed under the first
        ideal = ideal_instances(cell)
        self.instances = {variant: [] for variant in bench.TRUTH_VARIANTS}
        self.instances[bench.TRUTH_VARIANTS[0]] = ideal

        self.levels = []
        for state in self.states:
            levels = {"vss": 0, "high": 1}
            for bit, name in enumerate(INPUTS):
                level = (state >> bit) & 1
                levels |= {f"{VARIANT}_{name}": level, f"{VARIANT}_{name}_n": 1 - level}
            self.levels.append(settle(ideal, levels))

    def rail_starts(self):
        late = [start + self.skew_ps / 1000 for start in self.starts]
        return (self.starts, late) if self.leading == "true" else (late, self.starts)

    def deck(self, setup=""):
        title = (f"fa_skew bench of {self.cell} from ideal sources, {self.leading} rails lead by {self.skew_ps} ps,"
                 " written by python -m attune.skew_limit\n")
        text = title + setup + rails()
        true_starts, complement_starts = self.rail_starts()
        for bit, name in enumerate(INPUTS):
            levels = [(state >> bit) & 1 for state in self.states]
            net = f"{VARIANT}_{name}"
            text += pwl(net, net, wave(levels, true_starts, TRUTH_EDGE_NS))
            text += pwl(f"{net}_n", f"{net}_n", wave([1 - level for level in levels], complement_starts, TRUTH_EDGE_NS))
        for instances in self.instances.values():
            text += "".join(instance_line(instance) for instance in instances)
        saved = "v(vdd) " + " ".join(vectors([net for _, _, net in self.pins(variant)])
                                      for variant in bench.TRUTH_VARIANTS if self.instances[variant])
        # states are read settled, so ngspice chooses the step
        text += f".tran {TRUTH_GRID_NS * 1000:g}p {self.stop:g}n\n"
        return text + control(["run", f"linearize {saved}", f"wrdata {OUTPUT} {saved}"])


# search

def smallest_miss(misses, coarse_ps=COARSE_PS, fine_ps=FINE_PS, top_ps=TOP_PS):
    # misses need not be monotonic in skew, so both scans climb from below and stop at the
    # first miss instead of bisecting; a miss window narrower than coarse_ps that lies
    # wholly between two passing coarse points is not seen
    coarse = list(range(0, top_ps + 1, coarse_ps))
    if coarse[-1] != top_ps:
        coarse.append(top_ps)
    passed = None
    for skew in coarse:
        if misses(skew):
            break
        passed = skew
    else:
        return None
    if passed is None:
        return skew
    for fine in range(passed + fine_ps, skew, fine_ps):
        if misses(fine):
            return fine
    return skew


def worst(found):
    # found maps each leading rail to its smallest missing skew, or None
    missed = {leading: skew for leading, skew in found.items() if skew is not None}
    if not missed:
        return None, ()
    least = min(missed.values())
    return least, tuple(sorted(leading for leading, skew in missed.items() if skew == least))


def limit(smallest):
    # smallest maps each corner to its smallest missing skew, or None
    missed = [skew for skew in smallest.values() if skew is not None]
    return min(missed) / 2 if missed else None


# runs

class Runner:
    def __init__(self, out=OUT, netlist=NETLIST, ngspice="ngspice", pdk_root=None, pdk="ihp-sg13g2",
                 cell=ADDER, hold_ns=TRUTH_HOLD_NS, echo=print):
        self.out = Path(out)
        self.netlist = Path(netlist).resolve()
        self.ngspice = ngspice
        self.pdk_root = str(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.pdk = pdk
        self.cell = cell
        self.hold = hold_ns
        self.echo = echo
        self.supply = spec()["supply"]
        self.lock = threading.Lock()
        if not self.netlist.is_file():
            raise BenchError(f"{self.netlist}: no extracted netlist, run signoff extract first")
        self.spiceinit = Path(self.pdk_root) / self.pdk / "libs.tech" / "ngspice" / ".spiceinit"
        if not self.spiceinit.is_file():
            raise BenchError(f"{self.spiceinit}: no .spiceinit in the kit")
        self.out.mkdir(parents=True, exist_ok=True)
        self.results = self.read_results()

    @property
    def table(self):
        return self.out / "results.csv"

    def read_results(self):
        if not self.table.is_file():
            return {}
        with self.table.open(newline="") as stream:
            return {row["inputs"]: row for row in csv.DictReader(stream)}

    def write_results(self):
        partial = self.table.with_suffix(".csv.partial")
        rows = sorted(self.results.values(), key=lambda row: (row["corner"], row["leading"], int(row["skew_ps"])))
        with partial.open("w", newline="") as stream:
            writer = csv.DictWriter(stream, FIELDS)
            writer.writeheader()
            writer.writerows(rows)
        partial.replace(self.table)

    def setup(self, corner):
        return (f".lib cornerMOSlv.lib mos_{corner}\n"
                ".option seed=1\n"
                f".temp {CORNERS[corner]}\n"
                f".param vdd={self.supply[corner]:.2f}\n"
                f".include {self.netlist}\n")

    def misses(self, corner, leading, skew_ps):
        return self.run(corner, leading, skew_ps)["mismatches"] > 0

    def run(self, corner, leading, skew_ps):
        skewed = SkewedTruth(skew_ps, leading, self.cell, self.hold)
        deck = skewed.deck(self.setup(corner))
        digest = hashlib.sha256(deck.encode())
        digest.update(self.netlist.read_bytes())
        digest.update(self.spiceinit.read_bytes())
        inputs = digest.hexdigest()[:16]
        label = f"{corner} {CORNERS[corner]} C, {leading} rails {skew_ps} ps ahead"

        with self.lock:
            kept = self.results.get(inputs)
        if kept is not None:
            self.echo(f"{label}: {kept['mismatches']} mismatches, swing {float(kept['swing']):.3f} (kept)")
            return {"mismatches": int(kept["mismatches"]), "swing": float(kept["swing"])}

        folder = self.out / f"{corner}_{leading}_{skew_ps:04d}ps"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / OUTPUT).unlink(missing_ok=True)
        (folder / "run.sp").write_text(deck)
        shutil.copyfile(self.spiceinit, folder / ".spiceinit")
        cpu = self.simulate(folder)
        figures = judge(skewed, folder)

        row = {"corner": corner, "vdd": f"{self.supply[corner]:.2f}", "temp_c": CORNERS[corner], "leading": leading,
               "skew_ps": skew_ps, "mismatches": figures["mismatches"], "swing": f"{figures['swing']:.4f}",
               "cpu_s": f"{cpu:.1f}", "inputs": inputs}
        with self.lock:
            self.results[inputs] = row
            self.write_results()
        self.echo(f"{label}: {figures['mismatches']} mismatches, swing {figures['swing']:.3f}, {cpu:.0f} s")
        return figures

    def simulate(self, folder):
        env = os.environ | {"PDK_ROOT": self.pdk_root, "PDK": self.pdk}
        with open(folder / "ngspice.log", "w") as log:
            process = subprocess.Popen([self.ngspice, "-b", "run.sp"], cwd=folder, env=env,
                                       stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if process.returncode != 0:
            raise BenchError(f"{folder}: ngspice exited with {process.returncode}, see ngspice.log")
        return usage.ru_utime + usage.ru_stime

    def search(self, corner, leading, coarse_ps=COARSE_PS, fine_ps=FINE_PS, top_ps=TOP_PS):
        return smallest_miss(lambda skew: self.misses(corner, leading, skew), coarse_ps, fine_ps, top_ps)

    def cpu_minutes(self):
        return sum(float(row["cpu_s"]) for row in self.results.values()) / 60


def judge(skewed, folder):
    return skewed.figures(read_table(Path(folder) / OUTPUT, skewed.stop))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m attune.skew_limit",
                                     description="smallest skew between the rails of ideal sources that makes "
                                                 "the adder's truth bench miss, and the input cell's limit")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--coarse", type=int, default=COARSE_PS, help="coarse step, ps")
    parser.add_argument("--fine", type=int, default=FINE_PS, help="resolution, ps")
    parser.add_argument("--top", type=int, default=TOP_PS, help="largest skew tried, ps")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; the sign-off corners are {', '.join(CORNERS)}")
    if not 0 < args.fine <= args.coarse or args.top < 0:
        parser.error("the steps must be positive, the fine step no larger than the coarse one")

    started = time.monotonic()
    try:
        runner = Runner(args.out, args.netlist)
        chains = [(corner, leading) for corner in corners for leading in LEADING]
        with ThreadPoolExecutor(args.jobs) as pool:
            futures = {chain: pool.submit(runner.search, *chain, args.coarse, args.fine, args.top)
                       for chain in chains}
            found = {chain: future.result() for chain, future in futures.items()}
    except BenchError as error:
        print(f"skew_limit: {error}", file=sys.stderr)
        return 1

    print(f"\nsmallest skew that makes the truth bench miss, {args.fine} ps resolution, 0 to {args.top} ps")
    smallest = {}
    for corner in corners:
        least, leading = worst({rail: found[(corner, rail)] for rail in LEADING})
        smallest[corner] = least
        head = f"  {corner} {runner.supply[corner]:.2f} V {CORNERS[corner]} C:"
        if least is None:
            print(f"{head} no miss up to {args.top} ps")
        else:
            rails_text = " and ".join(leading)
            print(f"{head} {least} ps, {rails_text} rails leading")
    bound = limit(smallest)
    if bound is None:
        print(f"limit: no corner misses up to {args.top} ps, so the limit is at least {args.top / 2:g} ps")
    else:
        print(f"limit: {bound:g} ps")
    print(f"{runner.cpu_minutes():.1f} core-minutes of ngspice in {runner.table}, "
          f"{(time.monotonic() - started) / 60:.1f} minutes here")
    return 0


if __name__ == "__main__":
    sys.exit(main())
