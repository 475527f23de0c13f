# ----------------------------------------------------------------------------
# test_datasheet.py  Datasheet writer on made-up bench results
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from idulc import cells, datasheet
from idulc.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
SHEET = datasheet.SHEETS["idulc_levelup_1"]


def points():
    """(point name, process, vddl, vddh, temp) of the three corners and four worst points."""
    found = [(corner.name, corner.process, corner.vddl, corner.vddh, corner.temp) for corner in cells.corners()]
    slow = next(corner for corner in cells.corners() if corner.process == "ss")
    for vddh in (3.0, 3.6):
        for temp in (-40, 125):
            found.append((f"{slow.name}_vddh{vddh}_temp{temp}", "ss", slow.vddl, vddh, temp))
    return found


def results(folder, scale=1.0):
    template = json.loads((CASES / "result.json").read_text())
    for cell in (SHEET.cell, SHEET.kit):
        for bench in (SHEET.transient, SHEET.lowest):
            for point, process, vddl, vddh, temp in points():
                one = template | {"cell": cell, "bench": bench, "point": point, "process": process,
                                  "vddl": vddl, "vddh": vddh, "temp": temp}
                one["figures"] = {name: value * (scale if cell == SHEET.kit else 1.0)
                                  for name, value in template["figures"].items()}
                place = folder / cell / bench
                place.mkdir(parents=True, exist_ok=True)
                (place / f"{point}.json").write_text(json.dumps(one))
    return folder


def libs(folder):
    paths = []
    for corner in cells.corners():
        path = folder / f"idulc_{corner.name}.lib"
        shutil.copy(CASES / "cap.lib", path)
        paths.append(str(path))
    return paths


def test_sheet_prints_both_cells_and_limits(tmp_path):
    text = datasheet.write(SHEET, results(tmp_path / "bench", 2.0), libs(tmp_path), "a test run", datasheet.limits())
    assert "Every figure of this page was made by a test run." in text
    assert "     - Rise\n     - sg13g2_LevelUp rise\n     - Fall" in text
    assert "     - 400\n     - 800\n     - 420\n     - 840\n     - at most 740" in text
    assert "     - at most 1800" in text
    assert "     - 85.0 (170.0)" in text
    assert "     - 27.1" in text
    assert "     - 80.35" in text


@pytest.mark.parametrize("damage", ["missing_point", "missing_figure", "garbled", "no_kit"])
def test_missing_or_garbled_result_fails(tmp_path, damage):
    folder = results(tmp_path / "bench")
    target = folder / SHEET.cell / SHEET.transient / "typ_1p20V_3p30V_25C.json"
    if damage == "missing_point":
        target.unlink()
    elif damage == "missing_figure":
        one = json.loads(target.read_text())
        del one["figures"]["fall_ps"]
        target.write_text(json.dumps(one))
    elif damage == "garbled":
        target.write_text("{ not json")
    else:
        shutil.rmtree(folder / SHEET.kit)
    with pytest.raises(DatasheetError):
        datasheet.write(SHEET, folder, libs(tmp_path), "a test run", datasheet.limits())


@pytest.mark.parametrize("lib", ["no_unit.lib", "no_pin.lib", "absent.lib", "result.json"])
def test_liberty_without_unit_or_pin_fails(lib):
    with pytest.raises(DatasheetError):
        datasheet.capacitance(CASES / lib, "idulc_levelup_1", "A")


def test_liberty_capacitance_in_ff():
    assert datasheet.capacitance(CASES / "cap.lib", "idulc_levelup_1", "A") == pytest.approx(27.1)


def test_limits_come_from_the_locked_rows():
    spec = datasheet.limits()
    assert spec[("levelup_1_transient.rise_ps", "typ_1p20V_3p30V_25C")] == (None, 740)
    assert spec[("levelup_1_transient.rise_ps", "worst")] == (None, 1800)
    assert spec[("levelup_1_transient.y_high_pct", "every")] == (95, None)
