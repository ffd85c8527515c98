# ============================================================================
# test_processes.py : ending a bench's helper processes
# ============================================================================

import pathlib
import subprocess
import tempfile
import time
import unittest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"


def sleepers(mark):
    found = subprocess.run(["pgrep", "-f", f"sleep {mark}"], capture_output=True, text=True)
    return found.stdout.split()


class EndProcesses(unittest.TestCase):

    def test_grandchildren_are_ended(self):
        # a helper script whose two runs sit below a shell, as ngspice sits below tclsh
        mark = "41.73"
        script = f"""
source {BENCH / 'spice.tcl'}
set channel [open "|bash -c {{sleep {mark} & sleep {mark} & wait}}" r]
after 500
puts [llength [descendants [pid $channel]]]
end_processes [pid $channel]
"""
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "end.tcl"
            path.write_text(script)
            result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=30)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split()[0], "3")
        time.sleep(0.3)
        self.assertEqual(sleepers(mark), [])

    def test_nothing_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "none.tcl"
            path.write_text(f"source {BENCH / 'spice.tcl'}\nend_processes {{}}\nputs done\n")
            result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=30)
        self.assertEqual(result.stdout.strip(), "done")


if __name__ == "__main__":
    unittest.main()
