"""Tests of the sizing report."""

import copy
import dataclasses
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kongmbias import benches, cli, design_file, loop, ngspice, report, schematic

PENDING = Path(__file__).parent / "cases" / "report_pending"
PROBES = ("probe_id", "probe_gm", "probe_vr")
FIELDS = {"gm": "gm_s", "i1": "i1_a", "gmr": "gmr"}
SIMULATED = report.Figures(gm_s=184.66e-6, i1_a=9.441e-6, gmr=1.278)


@pytest.fixture(scope="module")
def block(general, tmp_path_factory):
    """design.json and the schematic netlist folder of the general design."""
    folder = tmp_path_factory.mktemp("block")
    path = design_file.write(general.data, folder / "design.json")
    schematic.write(general, folder / "xschem", folder / "spice")
    return path, folder / "spice"


def row(corner="tt", temp=27.0, **errors_pct):
    """A row whose table figures stand the given % off SIMULATED."""
    table = dataclasses.replace(SIMULATED, **{FIELDS[figure]: getattr(SIMULATED, FIELDS[figure]) * (1 + error / 100)
                                              for figure, error in errors_pct.items()})
    return report.Row(corner, temp, square=SIMULATED, table=table, simulated=SIMULATED, kn1=8.6e-3, r_ohm=6921.0,
                      slope=1.22)


def device(data, name):
    return next(entry for entry in data["devices"] if entry["name"] == name)


# square-law column

def test_kn1_by_hand(tables, general):
    """Kn1 of an n1 of 32 fingers of 1 x 1 um at tt, 27 C, worked by hand from the small tables.

    VT = 0.6154 V read at VGS = VDS = 0.9 V and VSB = 0, and ID = 12.084 uA at VGS = VT + 0.3 V = 0.9154 V, so
    Kn1 = 2 * 12.084 uA * 32 / 0.3^2 = 8593 uA/V^2.
    """
    data = copy.deepcopy(general.data)
    device(data, "n1").update(w_um=1.0, l_um=1.0, fingers=32)
    design = design_file.loaded(data)
    table = tables.get("nfet", "tt")
    threshold = table.point(1.0, 1.0, 27.0, 0.9, 0.9, 0.0).vth
    on = table.point(1.0, 1.0, 27.0, threshold + 0.3, 0.9, 0.0)
    assert threshold == pytest.approx(0.6154, abs=5e-4)
    assert on.id == pytest.approx(12.084e-6, rel=1e-3)
    assert report.kn1(tables, design, "tt", 27.0) == pytest.approx(2 * on.id * 32 / 0.3 ** 2, rel=1e-9)
    assert report.kn1(tables, design, "tt", 27.0) == pytest.approx(8593e-6, rel=1e-3)


@pytest.fixture(scope="module")
def typical(full_tables, general):
    """The report's row at tt and 27 C."""
    return report.row(full_tables, general, "tt", 27.0, SIMULATED)


def test_square_law_column_by_hand(full_tables, general, typical):
    """The square law at tt, 27 C from the row's own R and Kn1, and m and K from the finger counts:
    g_mn1 = (2/R) * (sqrt(m*K) - 1), I1 = g_mn1^2 / (2*Kn1) and g_mn1*R = 2 * (sqrt(m*K) - 1)."""
    entry = typical

    # Kn1 from two table points of n1's finger
    n1 = device(general.data, "n1")
    table = full_tables.get("nfet", "tt")
    threshold = table.point(n1["w_um"], n1["l_um"], 27.0, 0.9, 0.9, 0.0).vth
    on = table.point(n1["w_um"], n1["l_um"], 27.0, threshold + 0.3, 0.9, 0.0)
    kn1 = 2 * on.id * n1["fingers"] / 0.3 ** 2
    assert entry.kn1 == pytest.approx(kn1, rel=1e-9)

    # the loop at the design's m*K
    assert loop.ratios(general.data) == pytest.approx((general.data["m"], general.data["k"]), rel=1e-12)
    root = math.sqrt(general.data["m"] * general.data["k"])
    gm = 2 / entry.r_ohm * (root - 1)
    assert entry.square.gm_s == pytest.approx(gm, rel=1e-9)
    assert entry.square.i1_a == pytest.approx(gm ** 2 / (2 * kn1), rel=1e-9)
    assert entry.square.gmr == pytest.approx(2 * (root - 1), rel=1e-9)
    assert entry.simulated == SIMULATED


def test_table_column_is_the_designed_operating_point(general, typical):
    """The table column at tt, 27 C and the design's supply is the point that the engine wrote into design.json."""
    entry = typical
    point = next(point for point in general.data["operating_points"]
                 if (point["corner"], point["temp_c"], point["vdd_v"]) == ("tt", 27.0, general.vdd_v))
    assert entry.table.i1_a == pytest.approx(point["i1_ua"] * 1e-6, rel=1e-4)
    assert entry.table.gm_s == pytest.approx(point["gm_us"] * 1e-6, rel=1e-4)
    assert entry.table.gmr == pytest.approx(point["gmr"], rel=1e-4)
    assert entry.r_ohm * entry.table.i1_a == pytest.approx(point["nodes"]["vr"], rel=1e-3)


# simulated column

@pytest.fixture(scope="module")
def simulated(general, block, tmp_path_factory):
    """(the report's run at tt, the dc bench's n1 figures at .temp 125) from two ngspice processes side by side."""
    folder = tmp_path_factory.mktemp("simulated")
    cell = block[1] / f"{general.top}.spice"
    model = general.kit.DEVICES["nfet"]
    count = general.block.device("n1").fingers

    def total(quantity):
        return " + ".join(f"@m.xdut.xcore.xn1_{index}.m{model}[{quantity}]" for index in range(count))

    lines = [f"let probe_id = {total('id')}", f"let probe_gm = {total('gm')}",
             f"let probe_vr = {benches.at_end('v(xdut.vr)')}"]
    lines += [f'echo "{name} = $&{name}"' for name in PROBES]
    deck = benches.dc(general)
    assert deck.count(".endc") == 1
    deck = deck.replace(".endc", "\n".join(lines) + "\n.endc")

    def bench():
        found = ngspice.bench(deck, [cell], folder / "dc_125", "tt", "1.8", "125", expected=PROBES)
        current, gm, drop = (found[name][0] for name in PROBES)
        return report.Figures(gm, current, gm * drop / current)

    with ThreadPoolExecutor(2) as pool:
        ours = pool.submit(report.simulate, general, cell, "tt", folder / "report")
        theirs = pool.submit(bench)
        return ours.result(), theirs.result()


def test_simulated_column_matches_dc_bench(simulated):
    ours, theirs = simulated
    assert sorted(ours) == [-40, 27, 125]
    for field in FIELDS.values():
        assert getattr(ours[125], field) == pytest.approx(getattr(theirs, field), rel=1e-3), field


def test_simulated_column_follows_temperature(simulated):
    ours, _ = simulated
    assert ours[125].i1_a / ours[27].i1_a - 1 > 0.10


# misses

@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("figure", ["gm", "i1", "gmr"])
def test_miss_limit(figure, sign):
    found = report.misses([row(**{figure: sign * 10.01})])
    assert list(found) == ["tt"]
    [(temp, name, error)] = found["tt"]
    assert (temp, name) == (27.0, figure)
    assert error == pytest.approx(sign * 10.01)
    assert report.misses([row(**{figure: sign * 9.99})]) == {}


def test_misses_of_two_corners_in_either_order():
    rows = [row("ss", 125.0, gm=12.0), row("ff", -40.0, i1=-11.0)]
    forward, backward = report.misses(rows), report.misses(rows[::-1])
    assert forward == backward
    assert sorted(forward) == ["ff", "ss"]
    assert [(temp, name) for temp, name, _ in forward["ss"]] == [(125.0, "gm")]
    assert [(temp, name) for temp, name, _ in forward["ff"]] == [(-40.0, "i1")]


def test_nan_error_fails():
    broken = dataclasses.replace(row(), table=dataclasses.replace(SIMULATED, gm_s=math.nan))
    with pytest.raises(report.ReportError, match=r"^tt, 27 C: the g_mn1 error is not a number$"):
        report.misses([row("ss"), broken])


# pending list

def test_pending_keys_of_one_configuration():
    assert report.pending_keys(PENDING, "general") == {"ss", "ff"}
    assert report.pending_keys(PENDING, "sensor") == {"sf"}


def test_listing_in_step():
    found = report.misses([row("ss", 125.0, gm=12.0), row("ff", -40.0, i1=-11.0), row("tt")])
    assert report.listing_faults(found, report.pending_keys(PENDING, "general"), "general") == []


def test_miss_missing_from_pending():
    found = report.misses([row("ss", gm=12.0), row("ff", i1=-11.0), row("sf", gmr=10.5)])
    faults = report.listing_faults(found, report.pending_keys(PENDING, "general"), "general")
    assert faults == ["kongmbias:report:general:sf is not in signoff/pending, but the table misses there"]


def test_listed_corner_without_miss():
    found = report.misses([row("ss", gm=12.0), row("ff")])
    faults = report.listing_faults(found, report.pending_keys(PENDING, "general"), "general")
    assert faults == ["kongmbias:report:general:ff stands in signoff/pending, but the table misses nothing there"]


def test_other_configurations_ignored():
    """sensor lists sf and adc lists fs, which leaves general's misses there unlisted."""
    found = report.misses([row("ss", gm=12.0), row("ff", i1=-11.0), row("sf", gm=15.0), row("fs", i1=13.0)])
    faults = report.listing_faults(found, report.pending_keys(PENDING, "general"), "general")
    assert [fault.split()[0] for fault in faults] == ["kongmbias:report:general:fs", "kongmbias:report:general:sf"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(report.ReportError) as caught:
        report.pending_keys(tmp_path / "pending", "general")
    message = str(caught.value)
    assert message.startswith(f"{tmp_path / 'pending'}: cannot read the pending list")
    assert "\n" not in message


# printed figures

def printed(**changed):
    found = {"gm_us": [180.16, 184.66, 187.52], "i1_ua": [7.951, 9.441, 11.511], "vr_v": [0.0553, 0.0653, 0.0792]}
    return found | changed


def test_figures_of_each_temperature():
    figures = report.figures_of(printed(), "tt")
    assert sorted(figures) == [-40, 27, 125]
    assert figures[27].gm_s == pytest.approx(184.66e-6)
    assert figures[27].i1_a == pytest.approx(9.441e-6)
    assert figures[125].gmr == pytest.approx(187.52e-6 * 0.0792 / 11.511e-6)


def test_figure_printed_twice_fails():
    with pytest.raises(report.ReportError, match=r"^tt: gm_us printed 2 times, expected 3$"):
        report.figures_of(printed(gm_us=[184.66, 187.52]), "tt")


def test_missing_figure_fails():
    found = printed()
    del found["vr_v"]
    with pytest.raises(report.ReportError, match=r"^tt: vr_v printed 0 times, expected 3$"):
        report.figures_of(found, "tt")


@pytest.mark.parametrize("value", [0.0, -9.441, math.nan], ids=["zero", "negative", "nan"])
def test_figure_not_above_zero_fails(value):
    with pytest.raises(report.ReportError, match=r"^tt: i1_ua = .* not above zero$"):
        report.figures_of(printed(i1_ua=[7.951, value, 11.511]), "tt")


# command line

def report_command(design_path, spice, folder, *extra):
    return ["report", str(design_path), str(spice), "--tables", str(folder / "tables"), "--pending", str(PENDING),
            "-o", str(folder / "report"), *extra]


def test_missing_design_fails(tmp_path, capsys):
    assert cli.main(report_command(tmp_path / "design.json", tmp_path / "spice", tmp_path)) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{tmp_path / 'design.json'}: cannot read the design")


def test_missing_netlist_fails_before_any_run(block, tmp_path, capsys):
    design_path, _ = block
    assert cli.main(report_command(design_path, tmp_path / "spice", tmp_path)) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"{tmp_path / 'spice' / 'gmbias_general.spice'}: the top cell's netlist does not exist"]
    assert not (tmp_path / "report").exists()


def test_missing_tables_fail_before_any_run(block, tmp_path, capsys):
    design_path, spice = block
    (tmp_path / "tables").mkdir()
    assert cli.main(report_command(design_path, spice, tmp_path, "--jobs", "3")) == 1
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1 and re.fullmatch(r"report FAIL: .*no table; run kon-gmbias gmid", lines[0]), lines
    assert "PASS" not in captured.out
    assert not (tmp_path / "report").exists()
