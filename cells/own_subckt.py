#!/usr/bin/env python3
# ============================================================================
# own_subckt.py : keeps a cell's own subcircuit from an xschem netlist
# ============================================================================

import sys


def own_subckt(name, lines):
    kept = []
    inside = False
    for line in lines:
        head = line.split()
        if head[:1] in (["**.subckt"], [".subckt"]) and len(head) > 1 and head[1] == name:
            inside = True
            kept.append(".subckt " + line.split(None, 1)[1].rstrip("\n"))
            continue
        if inside and head[:1] in (["**.ends"], [".ends"]):
            kept.append(".ends")
            return kept
        if inside and line.startswith("*+") and kept[-1].startswith((".subckt", "+")):
            kept.append("+" + line[2:].rstrip("\n"))
            continue
        if inside:
            kept.append(line.rstrip("\n"))
    raise SystemExit(f"own_subckt: no complete subcircuit {name}")


if __name__ == "__main__":
    name, path = sys.argv[1], sys.argv[2]
    with open(path) as handle:
        lines = own_subckt(name, handle.readlines())
    print("* " + name + " : netlisted by xschem from cells/" + name + ".sch")
    print("\n".join(lines))
