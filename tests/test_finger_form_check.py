"""The finger-form check: its comparison, the runs it refuses, and one run of the check on stand-in blocks."""

from pathlib import Path

import pytest

from kongmbias import benches
from kongmbias.checks import finger_form
from kongmbias.checks.finger_form import CheckError, compare

CASES = Path(__file__).parent / "cases"
NAMES = ["NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1"]
NOMINAL = 5e-6


def currents(*differences_pct):
    return [10.0 * (1 + difference / 100) for difference in differences_pct]


def even():
    return currents(0, 0, 0, 0)


# comparison
@pytest.mark.parametrize("difference, passed", [(0.51, False), (-0.51, False), (0.49, True), (-0.49, True)])
def test_limit_is_half_a_percent(difference, passed):
    rows, worst, verdict = compare(NAMES, {"sf": even(), "fs": even()},
                                   {"sf": currents(0, difference, 0, 0), "fs": even()})
    assert verdict == passed
    assert (worst.corner, worst.tap) == ("sf", "NBIAS1")
    assert worst.difference_pct == pytest.approx(difference)
    assert len(rows) == 8


@pytest.mark.parametrize("extracted, tap", [((0.7, 0.1, -0.2, 0.3), "NBIAS0"), ((0.3, -0.2, 0.1, -0.7), "PBIAS1")])
def test_worst_tap_is_found_first_or_last(extracted, tap):
    rows, worst, passed = compare(NAMES, {"sf": even(), "fs": even()}, {"sf": currents(*extracted), "fs": even()})
    assert (worst.corner, worst.tap) == ("sf", tap)
    assert not passed


@pytest.mark.parametrize("sf, fs, corner", [((0.6, 0, 0, 0), (0.2, 0, 0, 0), "sf"),
                                            ((0.2, 0, 0, 0), (-0.6, 0, 0, 0), "fs")])
def test_worst_corner_is_found_first_or_last(sf, fs, corner):
    rows, worst, passed = compare(NAMES, {"sf": even(), "fs": even()}, {"sf": currents(*sf), "fs": currents(*fs)})
    assert (worst.corner, worst.tap) == (corner, "NBIAS0")
    assert not passed


@pytest.mark.parametrize("schematic, extracted", [(4, 3), (3, 4)])
def test_unequal_figure_counts_fail(schematic, extracted):
    counts = f"schematic netlist printed {schematic} iref_ua figures and the extracted one {extracted}"
    with pytest.raises(CheckError, match=counts):
        compare(NAMES, {"sf": even()[:schematic], "fs": even()}, {"sf": even()[:extracted], "fs": even()})


def test_figures_for_fewer_taps_than_the_deck_has_fail():
    with pytest.raises(CheckError, match="printed 3 iref_ua figures for 4 taps"):
        compare(NAMES, {"sf": even()[:3]}, {"sf": even()[:3]})


@pytest.mark.parametrize("reference, value", [(0.0, 10.0), (-10.0, -10.0), (float("nan"), 10.0), (10.0, float("inf"))])
def test_currents_that_cannot_be_compared_fail(reference, value):
    with pytest.raises(CheckError, match="cannot be compared"):
        compare(NAMES[:1], {"sf": [reference]}, {"sf": [value]})


def test_different_corners_fail():
    with pytest.raises(CheckError, match="ran at sf, fs and the extracted block at sf"):
        compare(NAMES, {"sf": even(), "fs": even()}, {"sf": even()})


def test_deck_without_reference_currents_fails():
    with pytest.raises(CheckError, match="prints no iref_ua"):
        finger_form.taps('* not a dc deck\n.control\necho "t90_us = 1"\n.endc\n')


# runs that cannot be made
@pytest.fixture(scope="module")
def deck(tmp_path_factory, general):
    path = tmp_path_factory.mktemp("deck") / "dc.sp"
    path.write_text(benches.dc(general))
    return path


def stand_in(folder, name, scales):
    """A block with the top cell's ports whose taps carry fixed currents, `scales` times the nominal in tap order."""
    lines = [".subckt gmbias_general VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1"]
    lines += [f"R{net} {net} VSS 1meg" for net in benches.PROBES]
    # The deck sets an initial condition on each tap, which KLU refuses on a node that only sources touch.
    lines += [f"R{tap} {tap} VSS 1g" for tap in NAMES]
    for tap, scale in zip(NAMES, scales):
        ends = f"VDD {tap}" if tap.startswith("NBIAS") else f"{tap} VSS"
        lines.append(f"B{tap} {ends} I = {NOMINAL * scale:.9g}")
    lines.append(".ends gmbias_general")
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def check(capsys, deck, schematic, extracted, folder):
    code = finger_form.main(["--deck", str(deck), "--schematic", str(schematic), "--extracted", str(extracted),
                             "--folder", str(folder)])
    return code, capsys.readouterr().out.splitlines()


def test_missing_extracted_netlist_fails(capsys, deck, tmp_path):
    schematic = stand_in(tmp_path, "schematic", [1] * 4)
    code, lines = check(capsys, deck, schematic, tmp_path / "gmbias_general.spice", tmp_path / "runs")
    assert code == 1
    assert lines == [f"finger form: fail, the extracted netlist {tmp_path / 'gmbias_general.spice'} does not exist"]
    assert not (tmp_path / "runs").exists()


def test_missing_deck_fails(capsys, tmp_path):
    schematic = stand_in(tmp_path, "schematic", [1] * 4)
    code, lines = check(capsys, tmp_path / "dc.sp", schematic, schematic, tmp_path / "runs")
    assert (code, lines) == (1, [f"finger form: fail, the deck {tmp_path / 'dc.sp'} does not exist"])


def test_missing_ngspice_fails(capsys, deck, tmp_path, monkeypatch):
    schematic = stand_in(tmp_path, "schematic", [1] * 4)
    monkeypatch.setenv("PATH", str(tmp_path))
    code, lines = check(capsys, deck, schematic, schematic, tmp_path / "runs")
    assert (code, lines) == (1, ["finger form: fail, the schematic netlist at sf: ngspice is not on PATH"])


def test_missing_kit_fails(capsys, deck, tmp_path, monkeypatch):
    schematic = stand_in(tmp_path, "schematic", [1] * 4)
    monkeypatch.delenv("PDK_ROOT")
    code, lines = check(capsys, deck, schematic, schematic, tmp_path / "runs")
    assert (code, lines) == (1, ["finger form: fail, the schematic netlist at sf: PDK_ROOT is not set"])


def test_verdict_lines(capsys, deck, tmp_path, monkeypatch):
    schematic = stand_in(tmp_path, "schematic", [1] * 4)
    found = {("schematic", "sf"): even(), ("schematic", "fs"): even(),
             ("extracted", "sf"): currents(0.1, 0, 0, 0), ("extracted", "fs"): currents(0, 0, -0.3, 0)}
    monkeypatch.setattr(finger_form, "simulate",
                        lambda deck, netlist, folder, corner: found[(Path(folder).name.split("_")[0], corner)])
    code, lines = check(capsys, deck, schematic, schematic, tmp_path / "runs")
    assert code == 0
    assert lines[0].split() == ["sf", "NBIAS0", "schematic", "10.0000", "uA", "extracted", "10.0100", "uA", "+0.100",
                                "%"]
    assert len(lines) == 9
    assert lines[-1] == "finger form: pass, largest difference -0.300 % at fs PBIAS0, limit 0.5 % at -40 C and 1.8 V"


# runs through ngspice
def test_garbled_extracted_netlist_fails(capsys, deck, tmp_path):
    schematic = stand_in(tmp_path, "schematic", [1] * 4)
    code, lines = check(capsys, deck, schematic, CASES / "garbled_extracted.spice", tmp_path / "runs")
    assert code == 1
    assert len(lines) == 1
    assert lines[0].startswith("finger form: fail, the extracted netlist at sf: ngspice exited 1 on ")
    assert not (tmp_path / "runs" / "extracted_fs").exists()


def test_check_reads_the_currents_of_both_netlists(capsys, deck, tmp_path):
    schematic = stand_in(tmp_path, "schematic", [1] * 4)
    extracted = stand_in(tmp_path, "extracted", [1.003, 1, 0.997, 1.007])
    code, lines = check(capsys, deck, schematic, extracted, tmp_path / "runs")
    assert code == 1
    differences = [line.split()[-2] for line in lines[:-1]]
    assert [line.split()[:2] for line in lines[:-1]] == [[corner, tap] for corner in ("sf", "fs") for tap in NAMES]
    assert differences == ["+0.300", "+0.000", "-0.300", "+0.700"] * 2
    assert lines[-1] == "finger form: fail, largest difference +0.700 % at sf PBIAS1, limit 0.5 % at -40 C and 1.8 V"
