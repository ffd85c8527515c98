# ============================================================================
# logic_size.py : Yosys generic cell count of the logic
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "apaeyetrack_group"


def rtl_sources():
    package = ROOT / "rtl" / "apaeyetrack_pkg.sv"
    if not package.is_file():
        raise FileNotFoundError(f"{package} is missing")
    return [package] + sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != package)


def cell_count(stat, top=TOP):
    """Cells and flip-flops of one module in the text of Yosys's stat.

    Returns (cells, flip_flops). Flip-flops are the $_DFF, $_SDFF and
    $_ALDFF kinds. A latch ($_DLATCH) is an error, since the logic holds none."""
    blocks = re.split(r"^=== (\S+) ===\s*$", stat, flags=re.M)
    modules = dict(zip(blocks[1::2], blocks[2::2]))
    if top not in modules:
        raise ValueError(f"no statistics of module {top}")
    body = modules[top]
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", body, flags=re.M)
    if cells is None:
        raise ValueError(f"no cell count for module {top}")
    kinds = {name: int(count) for count, name in re.findall(r"^\s*(\d+)\s+(\$\S+)\s*$", body, flags=re.M)}
    if not kinds:
        raise ValueError(f"no cell kinds for module {top}")
    if sum(kinds.values()) != int(cells.group(1)):
        raise ValueError(f"cell kinds of {top} add up to {sum(kinds.values())}, not {cells.group(1)}")
    latches = [name for name in kinds if name.startswith("$_DLATCH")]
    if latches:
        raise ValueError(f"module {top} holds latches {latches}")
    flops = sum(count for name, count in kinds.items() if name.startswith(("$_DFF", "$_SDFF", "$_ALDFF")))
    return int(cells.group(1)), flops


def synthesise(work):
    """Generic synth of the whole group in Yosys; returns the stat text."""
    if shutil.which("yosys") is None:
        raise FileNotFoundError("yosys is not on the path")
    work.mkdir(parents=True, exist_ok=True)
    stat = work / "stat.txt"
    if stat.exists():
        stat.unlink()
    sources = " ".join(str(p) for p in rtl_sources())
    script = f"read_slang {sources} --top {TOP}; synth -top {TOP}; tee -q -o {stat} stat"
    # abc hangs where TERM is unset and TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    completed = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                               cwd=work, env=env)
    (work / "yosys.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not stat.exists():
        raise RuntimeError(f"yosys ended with {completed.returncode}: {completed.stderr.strip()[-300:]}")
    return stat.read_text()
