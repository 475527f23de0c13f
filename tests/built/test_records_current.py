# ----------------------------------------------------------------------------
# test_records_current.py  Characterisation records of the build are committed
# ----------------------------------------------------------------------------
# The build uses a committed characterisation record again where its inputs
# are unchanged. A record that the build had to make anew, or one that it
# made and nobody committed, differs from lib/characterisation/, and CI
# would characterise that cell in every run until it is committed.

import json
from pathlib import Path

import pytest

from idulc import cells, characterise

ROOT      = Path(__file__).resolve().parent.parent.parent
BUILT     = ROOT / "build" / "char"
COMMITTED = ROOT / "lib" / "characterisation"
NETLISTS  = ROOT / "build" / "extracted"
TIMED     = list(cells.CELLS)


@pytest.mark.parametrize("corner", [corner.name for corner in cells.corners()])
@pytest.mark.parametrize("cell", TIMED)
def test_the_build_used_the_committed_record(cell, corner):
    built, committed = BUILT / corner / f"{cell}.json", COMMITTED / corner / f"{cell}.json"
    assert built.is_file(), f"{built} is missing; run make build"
    assert committed.is_file(), f"{committed} is missing; run make and commit lib/characterisation"
    digest = characterise.inputs_digest(cell, corner, NETLISTS / f"{cell}.spice")
    assert json.loads(committed.read_text()).get("inputs_sha256") == digest, \
        f"{committed} is of other inputs than this build's; run make and commit lib/characterisation"
    assert built.read_text() == committed.read_text(), f"{built} differs from {committed}"
