#!/usr/bin/env python3
# ============================================================================
# run_corner.py : lock and asymmetric jitter at one corner of the model
# ============================================================================
"""Figures come from the RTL in Icarus with the link model of the corner folder."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_runner  # noqa: E402

CASES = ["lock", "asymmetric_jitter"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-dir", required=True, type=Path)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--d-codes", type=Path, help="file for bit 0's last 256 D codes of the lock case")
    args = parser.parse_args()
    corner = args.corner_dir.resolve()
    if not corner.is_dir():
        parser.error(f"corner folder {corner} does not exist")
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    runner = bench_runner.build(work)
    records = dict(zip(CASES, bench_runner.run_cases(runner, work, CASES, args.seed, corner)))
    for record in records.values():
        bench_runner.report(record)

    # The lock case gives lock_words only where every bit locked and aligned,
    # so a lock that ends in a flag prints none and its row is not met.
    lock = records["lock"]["figures"]
    asymmetric = records["asymmetric_jitter"]["figures"]
    needed = [("lock_words", lock), ("code_d", lock), ("offset_l", lock), ("offset_r", lock),
              ("centre_error_codes", asymmetric)]
    missing = [name for name, figures in needed if name not in figures]
    print(f"figures below come from the RTL in Icarus around the link model of {corner}")
    for name, figures in needed:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {bench_runner.cpu_seconds():.0f}")
    # A case check that misses at a corner is printed by name; the lane
    # stops on a failed lock rather than run on its codes.
    failed = bench_runner.failed_cases(records.values())
    print(f"failed_cases = {len(failed)}")
    for case in failed:
        print(f"failed case: {case}")
    if [name for name in missing if name != "lock_words"]:
        print(f"run_corner: missing figures {missing}")
        return 1
    if missing:
        print("run_corner: no lock_words, since the lock case did not lock and align every bit")
    codes = records["lock"].get("codes", {}).get("d", [])
    if args.d_codes:
        if not codes:
            print("run_corner: the lock case gave no D codes")
            return 1
        with open(args.d_codes, "w") as handle:
            handle.write("# bit 0's D codes over the last words of the lock case\nword d_code\n")
            for word, code in enumerate(codes):
                handle.write(f"{word} {code}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
