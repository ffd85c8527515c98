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


class HelperScripts(unittest.TestCase):

    def run_tcl(self, body):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "helpers.tcl"
            path.write_text(f"source {BENCH / 'spice.tcl'}\n{body}")
            started = time.monotonic()
            result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
            return result, time.monotonic() - started

    def test_outputs_in_order_of_finish(self):
        result, _ = self.run_tcl("""
start_script slow bash -c {sleep 0.4; echo slow done}
start_script fast bash -c {echo fast done}
puts -nonewline [finish_script slow]
puts -nonewline [finish_script fast]
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["slow done", "fast done"])

    def test_first_failure_ends_the_wait(self):
        # the failing helper is seen while the bench waits on the long one
        mark = "37.19"
        result, seconds = self.run_tcl(f"""
start_script long bash -c {{sleep {mark}; echo never}}
start_script broken bash -c {{echo half a figure; exit 3}}
if {{[catch {{finish_script long}} message]}} {{
  puts "caught: $message"
  exit 1
}}
""")
        self.assertEqual(result.returncode, 1)
        self.assertIn("half a figure", result.stdout)
        self.assertIn("caught: broken failed", result.stdout)
        self.assertLess(seconds, 20)
        time.sleep(0.3)
        self.assertEqual(sleepers(mark), [])

    def test_exit_ends_running_helpers(self):
        mark = "38.21"
        result, _ = self.run_tcl(f"""
start_script long bash -c {{sleep {mark}}}
after 300
exit 0
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        time.sleep(0.3)
        self.assertEqual(sleepers(mark), [])


if __name__ == "__main__":
    unittest.main()
