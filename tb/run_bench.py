#!/usr/bin/env python3
# ============================================================================
# run_bench.py : every case of the logic bench and the reset test
# ============================================================================
"""Figures come from the RTL in Icarus with the link model closing its loops."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_runner  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder; $SIGNOFF_DIR under signoff")
    parser.add_argument("--cases", default=",".join(bench_runner.CASES))
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    if args.work is None:
        parser.error("no run folder: give --work or set SIGNOFF_DIR")
    args.work = Path(args.work).resolve()
    args.work.mkdir(parents=True, exist_ok=True)
    cases = [c for c in args.cases.split(",") if c]
    unknown_cases = [c for c in cases if c not in bench_runner.CASES]
    if unknown_cases:
        parser.error(f"unknown cases {unknown_cases}")

    # reset test
    unknown = bench_runner.reset_test(args.work)
    print("reset test (Icarus): " + ("did not run" if unknown is None else f"{unknown} unknown output bits"))

    # cases
    runner = bench_runner.build(args.work)
    records = bench_runner.run_cases(runner, args.work, cases, args.seed)
    for record in records:
        bench_runner.report(record)

    failures = sum(1 for r in records if r["failures"])
    delay = [r["figures"]["vote_to_rot_d_words"] for r in records if "vote_to_rot_d_words" in r["figures"]]
    print("figures below come from the RTL in Icarus around the link model")
    print(f"failures = {failures + (unknown is None)}")
    print(f"cases = {len(records)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if delay:
        print(f"vote_to_rot_d_words = {delay[0]}")
    print(f"cpu_s = {bench_runner.cpu_seconds():.0f}")
    crashed = [r["case"] for r in records if any(f.startswith(("simulation failed", "the case wrote"))
                                                 for f in r["failures"])]
    if crashed or unknown is None:
        print(f"run_bench: could not run {crashed or ''}{' reset test' if unknown is None else ''}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
