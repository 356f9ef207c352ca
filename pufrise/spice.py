# ============================================================================
# spice.py   One ngspice batch run in its own folder
# ============================================================================

import re
import subprocess

# ngspice can report these and still exit with 0
TROUBLE = re.compile(r"(?im)^\s*error\b|failed!|timestep too small|simulation\(s\) aborted")


class SimulationError(RuntimeError):
    """ngspice stopped, or reported trouble in its log."""


def run(folder, text):
    """Write text as run.sp in folder and simulate it, logging to run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode}), see run.log")
    trouble = TROUBLE.search((folder / "run.log").read_text(errors="replace"))
    if trouble:
        raise SimulationError(f"ngspice reported '{trouble.group(0).strip()}' in {folder}, see run.log")
