# ----------------------------------------------------------------------------
# test_oxide_built.py  Oxide rule check on the netlists just built
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent


def test_built_netlists_pass():
    files = sorted((ROOT / "build" / "cdl").glob("*.cdl")) + sorted((ROOT / "build" / "extracted").glob("*.spice"))
    assert any(file.suffix == ".cdl" for file in files), "no CDL in build/cdl; run make build"
    assert any(file.suffix == ".spice" for file in files), "no netlist in build/extracted; run make build"

    command = [sys.executable, "-m", "idulc.oxide", *(str(file) for file in files)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines[-1] == "oxide: PASS"
    assert sum(line.startswith("oxide: pass ") for line in lines) == len(files)
