# ----------------------------------------------------------------------------
# test_pinaccess.py  Pin access check on small LEF cases
# ----------------------------------------------------------------------------

import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from idulc import pinaccess
from idulc.pinaccess import PinAccessError, access_points, check, judge, read_lef
from idulc.rules import rule

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pinaccess"


def case(name):
    return CASES / name


def line_of(name, text):
    """Number of the first line of case NAME that holds TEXT."""
    for number, line in enumerate(case(name).read_text().splitlines(), 1):
        if text in line:
            return number
    raise AssertionError(f"{name} holds no {text!r}")


def points(name):
    (_, pins), = read_lef(case(name))
    pin = next(pin for pin in pins if pin.name == "A")
    layer = pin.rects[0].layer
    return access_points(layer, [rect for rect in pin.rects if rect.layer == layer])


def run(*names):
    command = [sys.executable, "-m", "idulc.pinaccess", *(str(case(name)) for name in names)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------

def test_cases_match_the_kit_enclosure():
    # The case rects are drawn for these values. A kit change must redraw them.
    assert pinaccess.VIA_WIDTH / 2 + rule("M2.c1") == Decimal("0.145")
    assert pinaccess.VIA_WIDTH + 2 * rule("M2.c") == Decimal("0.200")
    assert pinaccess.VIA_WIDTH / 2 + rule("V1.c1") == Decimal("0.145")
    assert pinaccess.VIA_WIDTH / 2 + rule("V1.c") == Decimal("0.105")


# ----------------------------------------------------------------------------
# Metal2 pins
# ----------------------------------------------------------------------------

def test_good_metal2_pin_passes_with_three_points():
    assert check([case("good_metal2.lef")]) == []
    expected = {(Decimal("10.25"), Decimal(y)) for y in ("2.31", "2.73", "3.15")}
    assert points("good_metal2.lef") == expected


def test_rect_with_mask_is_read():
    assert check([case("mask_metal2.lef")]) == []


def test_metal2_pin_off_track_fails():
    findings = check([case("off_track_metal2.lef")])
    assert len(findings) == 1
    assert findings[0].pin == "A"
    assert findings[0].reason == "Metal2 RECT on line 18 is off the tracks at x 10.255"


def test_one_access_point_fails():
    assert len(points("one_point_metal2.lef")) == 1
    findings = check([case("one_point_metal2.lef")])
    assert [finding.reason for finding in findings] == ["has too few access points, 1 of 2"]


def test_two_access_points_pass():
    assert len(points("two_points_metal2.lef")) == 2
    assert check([case("two_points_metal2.lef")]) == []


def test_rect_a_hair_too_narrow_fails():
    findings = check([case("narrow_metal2.lef")])
    assert [finding.reason for finding in findings] == ["has too few access points, 0 of 2"]


def test_rect_exactly_wide_enough_passes():
    assert check([case("just_wide_metal2.lef")]) == []


def test_abutting_rects_form_one_pin():
    assert len(points("split_metal2.lef")) == 3
    assert check([case("split_metal2.lef")]) == []


def test_gap_between_rects_holds_no_via():
    assert points("gapped_metal2.lef") == {(Decimal("10.25"), Decimal("2.31")),
                                           (Decimal("10.25"), Decimal("3.15"))}


# ----------------------------------------------------------------------------
# Metal1 and other layers
# ----------------------------------------------------------------------------

def test_good_metal1_pin_passes_with_two_points():
    assert check([case("good_metal1.lef")]) == []
    assert points("good_metal1.lef") == {(Decimal("10.25"), Decimal("2.31")),
                                         (Decimal("10.75"), Decimal("2.31"))}


def test_metal1_pin_just_off_track_fails():
    reasons = [finding.reason for finding in check([case("off_track_metal1.lef")])]
    assert "Metal1 RECT on line 18 is off the tracks at y 2.315" in reasons


def test_signal_pin_on_metal3_fails():
    reasons = [finding.reason for finding in check([case("metal3_pin.lef")])]
    assert any("Metal3" in reason for reason in reasons)


def test_property_definitions_are_skipped():
    assert check([case("property_definitions.lef")]) == []


def test_supply_pins_are_not_judged():
    # Every case holds a Metal3 VSS rail, and the good ones pass.
    assert check([case("good_metal2.lef"), case("supply_polygon.lef")]) == []


def test_macro_without_signal_pin_fails():
    findings = check([case("supply_only.lef")])
    assert len(findings) == 1 and "no signal pin" in findings[0].reason


def test_site_only_file_adds_no_pins():
    assert judge([case("site_only.lef")]) == ([], 0, 1)
    assert judge([case("site_only.lef"), case("good_metal2.lef")]) == ([], 1, 1)


# ----------------------------------------------------------------------------
# Two pins in one macro
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["second_pin_bad.lef", "first_pin_bad.lef"])
def test_only_the_bad_pin_is_reported(name):
    findings = check([case(name)])
    assert [finding.pin for finding in findings] == ["B"]
    assert findings[0].file == str(case(name))
    assert findings[0].macro == "case_" + name.removesuffix(".lef")


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_lef_fails():
    with pytest.raises(PinAccessError, match="not found"):
        check([case("absent.lef")])


def test_no_files_fails():
    with pytest.raises(PinAccessError):
        check([])


@pytest.mark.parametrize("name, text", [
    ("garbled_rect.lef",    "RECT 10.12 2.165 10.38 ;"),
    ("garbled_keyword.lef", "WOBBLE"),
    ("polygon_signal.lef",  "POLYGON"),
])
def test_garbled_lef_names_file_and_line(name, text):
    with pytest.raises(PinAccessError) as error:
        check([case(name)])
    assert f"{case(name)}:{line_of(name, text)}:" in str(error.value)


def test_unknown_keyword_is_named():
    with pytest.raises(PinAccessError, match="unknown WOBBLE line in PIN A"):
        check([case("garbled_keyword.lef")])


def test_polygon_in_signal_pin_is_named():
    with pytest.raises(PinAccessError, match="POLYGON"):
        check([case("polygon_signal.lef")])


def test_pin_without_shape_names_the_pin_line():
    with pytest.raises(PinAccessError, match=f":{line_of('no_shape.lef', 'PIN A')}: PIN A has no shape"):
        check([case("no_shape.lef")])


@pytest.mark.parametrize("name", ["empty.lef", "no_macro.lef"])
def test_empty_or_macro_free_file_fails(name):
    with pytest.raises(PinAccessError):
        check([case(name)])


def test_unreadable_file_stops_the_whole_check():
    with pytest.raises(PinAccessError):
        check([case("good_metal2.lef"), case("garbled_rect.lef")])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_passes_good_files():
    result = run("good_metal2.lef", "good_metal1.lef", "site_only.lef")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "signal pins judged 2" in result.stdout


def test_cli_fails_on_a_finding():
    result = run("good_metal2.lef", "off_track_metal2.lef")
    assert result.returncode == 1
    assert "case_off_track_metal2 A" in result.stdout
    assert "case_good_metal2" not in result.stdout


def test_cli_fails_when_no_signal_pin_is_judged():
    assert run("site_only.lef").returncode == 1


@pytest.mark.parametrize("names", [(), ("absent.lef",), ("good_metal2.lef", "garbled_keyword.lef")])
def test_cli_stops_on_unreadable_input(names):
    result = run(*names)
    assert result.returncode == 2
    assert result.stdout == ""
