import json
import os
import re
import resource
import shutil
import signal
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from pathlib import Path

from attune.tables import KIT, write_atomic

# a line of an ngspice log that voids its run
NGSPICE_FAULT = re.compile(r"\berror\b|aborted|timestep too small|could not find", re.IGNORECASE)


# ngspice

def kit_init(error):
    """The kit's .spiceinit, through which plain ngspice finds the models and OSDI."""
    root = os.environ.get("PDK_ROOT")
    path = Path(root or ".") / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not root or not path.is_file():
        raise error(f"{path}: no ngspice init of the kit; set PDK_ROOT")
    return path


def prepare(folder, deck, files, init, stale=()):
    """A run folder holding the deck, its netlists (paths, or (name, text) pairs) and the kit's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("result.json", *stale):
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)
    for entry in files:
        if isinstance(entry, tuple):
            name, text = entry
            (folder / name).write_text(text)
        else:
            shutil.copyfile(entry, folder / Path(entry).name)
    shutil.copyfile(init, folder / ".spiceinit")
    return folder


def ngspice(folder, label, error, program="ngspice"):
    """Run run.sp of folder in batch mode on one thread; CPU seconds, or error naming the log."""
    log_path = Path(folder) / "ngspice.log"
    # the kit's .spiceinit finds models and OSDI through PDK, which may name another kit in the caller's shell
    env = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen([program, "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                       stderr=subprocess.STDOUT)
        except OSError as cause:
            raise error(f"{label}: ngspice does not start ({cause})") from None
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise error(f"{label}: ngspice exited with {code}, see {log_path}")
    # ngspice -b exits 0 after many errors, so its log is read as well
    for number, line in enumerate(log_path.read_text(errors="replace").splitlines(), 1):
        if NGSPICE_FAULT.search(line):
            raise error(f"{label}: {log_path}:{number}: {line.strip()}")
    return usage.ru_utime + usage.ru_stime


# kept results

def record(folder, inputs, cpu, figures, indent=None):
    write_atomic(Path(folder) / "result.json", json.dumps({"inputs": inputs, "cpu_s": round(cpu, 2),
                                                           "figures": figures}, indent=indent) + "\n")
    return {"figures": figures, "cpu_s": cpu, "kept": False}


def kept(folder, inputs):
    """The result of an earlier run with the same inputs, or None."""
    path = Path(folder) / "result.json"
    if not path.is_file():
        return None
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    if result.get("inputs") != inputs or "figures" not in result:
        return None
    return {"figures": result["figures"], "cpu_s": result.get("cpu_s", 0.0), "kept": True}


def pool(runs, jobs, work, keep=None, progress=None, echo=print):
    """work(run) for every run that keep(run) does not answer, on up to jobs processes; the first
    failure cancels the runs not started and is raised. Returns {run: result}."""
    results = {}
    pending = []
    for run in runs:
        result = keep(run) if keep else None
        if result is None:
            pending.append(run)
        else:
            results[run] = result
            if progress:
                echo(progress(len(results), len(runs), run, result))
    if jobs <= 1:
        for run in pending:
            results[run] = work(run)
            if progress:
                echo(progress(len(results), len(runs), run, results[run]))
        return results
    with ProcessPoolExecutor(max_workers=jobs) as executor:
        futures = {executor.submit(work, run): run for run in pending}
        remaining = set(futures)
        while remaining:
            done, remaining = wait(remaining, return_when=FIRST_EXCEPTION)
            for future in done:
                if future.exception() is not None:
                    for other in remaining:
                        other.cancel()
                    raise future.exception()
                run = futures[future]
                results[run] = future.result()
                if progress:
                    echo(progress(len(results), len(runs), run, results[run]))
    return results


# OpenROAD

def openroad(work, log, cpu_limit_s, polls, poll_s):
    """Exit status of OpenROAD on work/run.tcl, or None when it was still running after the last poll."""

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_limit_s, cpu_limit_s + 5))

    process = subprocess.Popen(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", "run.tcl"],
                               cwd=work, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               preexec_fn=limit, start_new_session=True)
    for _ in range(polls):
        try:
            return process.wait(timeout=poll_s)
        except subprocess.TimeoutExpired:
            pass

    # the run has a session of its own, so this ends it with any process that it started
    os.killpg(process.pid, signal.SIGKILL)
    process.wait()
    return None
