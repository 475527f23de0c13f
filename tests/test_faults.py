# ----------------------------------------------------------------------------
# test_faults.py  Fault patches apply, build and are caught
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
TOOLS  = ROOT / ".venv" / "tools" / "bin" / "python"
HDL21  = ROOT / ".venv" / "hdl21" / "bin" / "python"
CELL   = "idulc_levelup_1"
LEFT   = shutil.ignore_patterns("build", ".venv", ".git", ".pytest_cache", "__pycache__")


def copy(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=LEFT, symlinks=True)
    return tree


def build(tree):
    # Set STAMPS empty, so that make in the copy never touches an environment.
    # The copy has no .venv, and the build runs the repository's by absolute path.
    shutil.rmtree(tree / "build", ignore_errors=True)
    command = ["make", "--no-print-directory", "STAMPS=", f"TOOLS={TOOLS}", f"HDL21={HDL21}",
               f"build/cdl/{CELL}.cdl", f"build/gds/{CELL}.gds"]
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tree / "build" / "gds" / f"{CELL}.gds").is_file()


def check(tree):
    command = [str(TOOLS), "-m", "idulc.oxide", f"build/cdl/{CELL}.cdl"]
    return subprocess.run(command, cwd=tree, capture_output=True, text=True)


def test_hv_to_lv_is_caught_by_the_oxide_check(tmp_path):
    tree = copy(tmp_path)
    patch = tree / "tests" / "faults" / "hv_to_lv.patch"
    assert "deliberate test bug" in patch.read_text().split("\ndiff ", 1)[0]

    # Clean copy
    build(tree)
    clean = check(tree)
    assert clean.returncode == 0, clean.stdout
    assert clean.stdout.splitlines()[-1] == "oxide: PASS"
    assert "FAIL" not in clean.stdout

    # Patched copy
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tree,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    build(tree)
    caught = check(tree)
    assert caught.returncode == 1, caught.stdout
    assert caught.stdout.splitlines()[-1] == "oxide: FAIL"
    assert "Mpull_down_a sg13_lv_nmos" in caught.stdout
