# ----------------------------------------------------------------------------
# test_liberty_built.py  OpenSTA and Yosys read every Liberty just built
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from idulc import cells

ROOT       = Path(__file__).resolve().parent.parent.parent
FOLDER     = ROOT / "build" / "lib"
COMPLAINTS = re.compile(r"^\s*\[?(warning|error)\b.*", re.I | re.M)


def libraries():
    """Every Liberty in build/lib, and one for each corner whether there or not."""
    wanted = {FOLDER / f"idulc_{corner.name}.lib" for corner in cells.corners()}
    return sorted(wanted | set(FOLDER.glob("*.lib")))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_every_corner_was_built():
    missing = [path.name for path in libraries() if not path.is_file()]
    assert not missing, f"not in build/lib: {missing}; run make build"


@pytest.mark.parametrize("lib", libraries(), ids=lambda path: path.name)
def test_opensta_reads_it_without_warning(lib, tmp_path):
    assert lib.is_file(), f"{lib} is missing; run make build"
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty "{lib}"\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, cwd=tmp_path)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert not COMPLAINTS.findall(said), "\n".join(match.group(0) for match in COMPLAINTS.finditer(said))
    cells_read = re.search(r"^CELLS (\d+)$", said, re.M)
    assert cells_read and int(cells_read[1]) > 0, said


@pytest.mark.parametrize("lib", libraries(), ids=lambda path: path.name)
def test_yosys_reads_it_without_warning(lib, tmp_path):
    assert lib.is_file(), f"{lib} is missing; run make build"
    done = subprocess.run([tool("yosys"), "-p", f'read_liberty -lib "{lib}"'], capture_output=True, text=True, cwd=tmp_path)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert not COMPLAINTS.findall(said), "\n".join(match.group(0) for match in COMPLAINTS.finditer(said))
    assert re.search(r"Imported \d+ cell types from liberty file", said), said
