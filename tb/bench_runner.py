# ============================================================================
# bench_runner.py : build the logic once and run cases in Icarus
# ============================================================================

import json
import multiprocessing
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl"

# The simulator's Python takes its module path from this process.
for folder in (str(ROOT), str(TB)):
    if folder not in sys.path:
        sys.path.insert(0, folder)
BITS = 16
WORD_PS = 6250

# the longest case first, so that the others run beside it
CASES = ["drift", "drift_requirement", "drift_asymmetric", "drift_idle", "lock",
         "asymmetric_jitter", "asymmetric_wide", "two_valued_jitter", "constant_data",
         "sparse_sides", "clean_eye", "wrap", "word_alignment", "sign_sequence", "closed_eye",
         "wander", "etl_off_tracking", "closed_bit_zero", "frame_lost", "marker_lost",
         "word_alignment_stall", "restart"]


def sources():
    package = RTL / "apaeyetrack_pkg.sv"
    if not package.is_file():
        raise FileNotFoundError(f"{package} is missing")
    others = sorted(p for p in RTL.glob("*.sv") if p != package)
    return [package] + others + [TB / "bench_top.sv"]


def build(work):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="bench_top", build_dir=work / "build",
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=work / "build.log")
    return runner


def phases(case, seed):
    """Divider phase of each bit, its clock phase in ps and the bench tick.

    A bit whose divider starts k 640 MHz cycles later takes its words k x 4 UI
    later in the data, so its clock edges come k x 1562 ps later too, plus up
    to one UI for its rotator code. The tick comes after every bit's edge."""
    rng = random.Random(f"{case}:{seed}")
    divider = [rng.randrange(4) for _ in range(BITS)]
    clock = [100 + 1562 * d + rng.randrange(391) for d in divider]
    tick = WORD_PS - 50
    return divider, clock, tick


# test modules other than logic_cases, by case
MODULES = {"loop_delay": "loop_delay"}


def run_case(runner, work, case, seed, corner_dir=None):
    """Run one case in its own simulation; returns its result record."""
    folder = work / case
    folder.mkdir(parents=True, exist_ok=True)
    result_file = folder / "result.json"
    if result_file.exists():
        result_file.unlink()
    divider, clock, tick = phases(case, seed)
    settings = {"case": case, "seed": seed, "divider": divider,
                "corner_dir": str(corner_dir) if corner_dir else None,
                "result": str(result_file)}
    if os.environ.get("LOGIC_DUMP"):
        settings["dump"] = str(folder / "codes.json")
    plusargs = [f"+phase{b}={clock[b]}" for b in range(BITS)] + [f"+tick={tick}"]
    env = {"LOGIC_CASE": json.dumps(settings), "COCOTB_RANDOM_SEED": str(seed)}
    before = cpu_seconds()
    # cocotb's testcase matches any test whose name ends in the case's name,
    # so the filter names the one test exactly
    try:
        runner.test(test_module=MODULES.get(case, "logic_cases"), hdl_toplevel="bench_top",
                    test_filter=rf"\.{re.escape(case)}$",
                    plusargs=plusargs, extra_env=env, build_dir=work / "build",
                    test_dir=folder, results_xml=str(folder / "results.xml"),
                    log_file=folder / "sim.log", timescale=("1ps", "1ps"))
    except Exception as error:  # noqa: BLE001  (the case is counted as failed below)
        return {"case": case, "failures": [f"simulation failed: {error}"], "figures": {}, "notes": []}
    if not result_file.exists():
        return {"case": case, "failures": ["the case wrote no result"], "figures": {}, "notes": []}
    record = json.loads(result_file.read_text())
    record["divider"] = divider
    record["cpu_s"] = cpu_seconds() - before
    return record


# Cases run side by side in forked processes, which inherit the built runner;
# each simulation has its own folder.
_shared = {}


def _run_shared(case):
    runner, work, seed, corner_dir = _shared["args"]
    return run_case(runner, work, case, seed, corner_dir)


def run_cases(runner, work, cases, seed, corner_dir=None, workers=4):
    """Run the cases, up to workers at a time; returns their records in order."""
    _shared["args"] = (runner, work, seed, corner_dir)
    with multiprocessing.get_context("fork").Pool(max(1, min(workers, len(cases)))) as pool:
        return pool.map(_run_shared, cases, chunksize=1)


def reset_test(work):
    """Icarus reset test; returns the unknown output count, or None when it cannot run."""
    folder = work / "reset_test"
    completed = subprocess.run(["bash", str(TB / "reset_test.sh"), str(folder)],
                               capture_output=True, text=True)
    (work / "reset_test.log").write_text(completed.stdout + completed.stderr)
    count = None
    for line in completed.stdout.splitlines():
        if line.startswith("unknown_outputs = "):
            count = int(line.split("=")[1])
    return count


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def failed_cases(records):
    """Names of the cases with a failed check, in the order run."""
    return [r["case"] for r in records if r["failures"]]


def report(record):
    state = "pass" if not record["failures"] else "MISS"
    print(f"case {record['case']:<18} {state}")
    for note in record.get("notes", []):
        print(f"    {note}")
    for failure in record["failures"]:
        print(f"    failed: {failure}")
    for name, value in record.get("figures", {}).items():
        print(f"    {name}: {value}")
    if "cpu_s" in record:
        print(f"    CPU seconds of the case: {record['cpu_s']:.0f}")
