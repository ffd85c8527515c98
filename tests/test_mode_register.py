# ============================================================================
# test_mode_register.py : training mode from a register, one wire a step
# ============================================================================
"""The mode crosses into 16 clock domains, so it must leave the sequencer from
a flip-flop and change one wire on each forward step. A zero-delay simulation
cannot show a decode's glitch, so the first test reads the netlist."""

import json
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "apaeyetrack_pkg.sv"
SEQUENCER = ROOT / "rtl" / "training_sequencer.sv"
BENCH = ROOT / "tb" / "mode_steps.sv"
FLOPS = re.compile(r"^\$(a?dff|adffe|dffe|sdff|sdffe|sdffce|aldff|aldffe)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} is not on the path")
    return path


def mode_codes():
    """MODE_* codes of the package, by name."""
    found = re.findall(r"localparam\s+logic\s*\[2:0\]\s*MODE_(\w+)\s*=\s*3'b([01]{3})\s*;", PACKAGE.read_text())
    if not found:
        raise ValueError(f"no mode codes in {PACKAGE}")
    return {name: int(code, 2) for name, code in found}


def mode_drivers(folder):
    """Kind of cell that drives each bit of the sequencer's mode port."""
    netlist = folder / "sequencer.json"
    script = (f"read_slang {PACKAGE} {SEQUENCER} --top training_sequencer; "
              f"proc; opt_clean; write_json {netlist}")
    completed = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, cwd=folder)
    if completed.returncode != 0:
        raise RuntimeError(f"yosys ended with {completed.returncode}: {completed.stderr.strip()[-300:]}")
    module = json.loads(netlist.read_text())["modules"]["training_sequencer"]
    bits = module["ports"]["mode"]["bits"]
    drivers = {}
    for name, cell in module["cells"].items():
        for port, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][port]:
                    drivers[bit] = (cell["type"], port)
    return [drivers.get(bit, ("none", "")) for bit in bits]


def walked_modes(folder):
    """Mode before each rising edge of the walk through every state."""
    build = folder / "mode_steps.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", "mode_steps", "-o", str(build),
                               str(PACKAGE), str(SEQUENCER), str(BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog ended with {compiled.returncode}: {compiled.stderr.strip()[-300:]}")
    ran = subprocess.run([tool("vvp"), "-n", str(build)], capture_output=True, text=True)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp ended with {ran.returncode}: {ran.stderr.strip()[-300:]}")
    words = re.findall(r"^word state (\d+) mode ([01]{3})$", ran.stdout, flags=re.M)
    if not words:
        raise ValueError("the walk printed no words")
    return [(int(state), int(mode, 2)) for state, mode in words]


def forward_faults(modes, order):
    """Steps of a run of mode codes that leave the forward order or move two wires."""
    faults = []
    visited = [modes[0]]
    for before, after in zip(modes, modes[1:]):
        if after == before:
            continue
        if bin(before ^ after).count("1") != 1:
            faults.append(f"{before:03b} to {after:03b} moves {bin(before ^ after).count('1')} wires")
        visited.append(after)
    if visited != order:
        faults.append("modes " + " ".join(f"{m:03b}" for m in visited) + " against "
                      + " ".join(f"{m:03b}" for m in order))
    return faults


class ModeRegisterTest(unittest.TestCase):
    def test_mode_leaves_from_flip_flops(self):
        with tempfile.TemporaryDirectory() as folder:
            drivers = mode_drivers(Path(folder))
        self.assertEqual(len(drivers), 3)
        for bit, (kind, port) in enumerate(drivers):
            with self.subTest(bit=bit):
                self.assertTrue(FLOPS.match(kind) and port == "Q", f"mode[{bit}] is driven by {kind} {port}")

    def test_each_forward_step_moves_one_wire(self):
        codes = mode_codes()
        order = [codes[name] for name in ("RESET", "ACQ", "SEARCH", "CENTRE", "ALIGN", "TRACK")]
        with tempfile.TemporaryDirectory() as folder:
            walk = walked_modes(Path(folder))
        self.assertEqual(walk[-1][0], 6, "the walk did not reach tracking")
        self.assertEqual(forward_faults([mode for _, mode in walk], order), [])


class ForwardFaultsTest(unittest.TestCase):
    ORDER = [0b000, 0b001, 0b011, 0b010, 0b110, 0b111]

    def test_gray_walk_passes(self):
        self.assertEqual(forward_faults([0, 0, 1, 1, 3, 2, 2, 6, 7, 7], self.ORDER), [])

    def test_binary_step_fails(self):
        faults = forward_faults([0, 1, 2, 3, 6, 7], [0, 1, 2, 3, 6, 7])
        self.assertTrue(any("001 to 010 moves 2 wires" in f for f in faults), faults)

    def test_skipped_mode_fails(self):
        self.assertTrue(forward_faults([0, 1, 3, 7], self.ORDER))


if __name__ == "__main__":
    unittest.main()
