#!/usr/bin/env python3
# ============================================================================
# run_bench.py : every case of the logic bench and the reset test
# ============================================================================
"""Figures come from the RTL in Icarus with the link model closing its loops."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_runner  # noqa: E402
import logic_size  # noqa: E402

RUNS = bench_runner.CASES + ["loop_delay"]


def logic_cells(work):
    return logic_size.cell_count(logic_size.synthesise(work))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder; $SIGNOFF_DIR under signoff")
    parser.add_argument("--cases", default=",".join(RUNS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=4, help="simulations at a time")
    parser.add_argument("--cases-only", action="store_true",
                        help="the named cases alone, without the reset test and the size count")
    parser.add_argument("--check", action="store_true", help="exit 1 when a case misses")
    args = parser.parse_args()
    if args.work is None:
        parser.error("no run folder: give --work or set SIGNOFF_DIR")
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    args.work = Path(args.work).resolve()
    args.work.mkdir(parents=True, exist_ok=True)
    cases = [c for c in args.cases.split(",") if c]
    unknown_cases = [c for c in cases if c not in RUNS]
    if unknown_cases:
        parser.error(f"unknown cases {unknown_cases}")

    # reset test
    unknown = None
    if not args.cases_only:
        unknown = bench_runner.reset_test(args.work)
        print("reset test (Icarus): " + ("did not run" if unknown is None else f"{unknown} unknown output bits"))
    else:
        print("run_bench: the named cases alone; no reset test and no size count in this run")

    # size of the logic, in Yosys beside the cases
    sizer = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    size = None if args.cases_only else sizer.submit(logic_cells, args.work / "yosys")

    # cases, and the injected votes of the loop delay
    runner = bench_runner.build(args.work)
    records = bench_runner.run_cases(runner, args.work, cases, args.seed, workers=args.workers)
    for record in records:
        bench_runner.report(record)

    cells = flops = size_error = None
    if size is not None:
        try:
            cells, flops = size.result()
        except (OSError, RuntimeError, ValueError) as error:
            size_error = str(error)
    sizer.shutdown()

    failed = bench_runner.failed_cases(records)
    delay = [r["figures"]["vote_to_rot_d_words"] for r in records if "vote_to_rot_d_words" in r["figures"]]
    print("figures below come from the RTL in Icarus around the link model")
    print(f"failures = {len(failed) + (unknown is None and not args.cases_only) + (size_error is not None)}")
    print(f"failed_cases = {len(failed)}")
    for case in failed:
        print(f"failed case: {case}")
    print(f"cases = {len(records)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if delay:
        print("vote to rot_d from single votes injected in acquisition (loop_delay)")
        print(f"vote_to_rot_d_words = {delay[0]}")
    if cells is not None:
        print(f"logic size from Yosys generic synth of {logic_size.TOP} (its own gates, not kit cells)")
        print(f"logic_cells = {cells}")
        print(f"logic_flip_flops = {flops}")
    print(f"cpu_s = {bench_runner.cpu_seconds():.0f}")
    crashed = [r["case"] for r in records if any(f.startswith(("simulation failed", "the case wrote"))
                                                 for f in r["failures"])]
    if crashed or (unknown is None and not args.cases_only) or size_error:
        print(f"run_bench: could not run {crashed or ''}{' reset test' if unknown is None else ''}"
              f"{' yosys: ' + size_error if size_error else ''}")
        return 1
    return 1 if args.check and failed else 0


if __name__ == "__main__":
    sys.exit(main())
