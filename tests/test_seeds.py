"""Seeds of the bench decks: the kit's corner marker, the operating point that a deck picks, and bad points."""

import copy
import json
import os
import re
from pathlib import Path

import pytest

from kongmbias import benches, design_file, ngspice, saturation
from kongmbias.design_file import SUPPLIES, TEMPERATURES, DesignError
from kongmbias.kits import load_kit, model_library

DESIGN = Path(__file__).parent / "cases" / "bench_design.json"


def bench_data():
    """The general configuration's first cut with the 45 operating points that the dc bench settled on its
    schematic netlist, rounded to 0.1 mV, as a dictionary to change."""
    return json.loads(DESIGN.read_text())


def bench_design():
    """The first cut, loaded."""
    return design_file.loaded(bench_data(), DESIGN)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


# the kit's corner marker

def marker_in(text, name):
    """The marker's value in a parameters_fet file, whose line reads {0.0+corner_factor*VALUE}, at corner_factor 1."""
    lines = re.findall(rf"^\.param\s+{name}\s*=\s*\{{0\.0\+corner_factor\*(-?[0-9.]+)\}}\s*$", text, re.M)
    assert len(lines) == 1, f"{name} is set {len(lines)} times"
    return float(lines[0])


def test_each_corner_file_sets_the_marker_to_its_own_value(kit):
    folder = Path(os.environ["PDK_ROOT"]) / kit.PDK / "libs.tech" / "combined" / "continuous"
    library = model_library(kit).read_text()
    assert set(kit.CORNER_VALUES) == set(kit.CORNERS)
    for corner in kit.CORNERS:
        value = marker_in((folder / f"parameters_fet_{corner}.spice").read_text(), kit.CORNER_PARAMETER)
        assert value == kit.CORNER_VALUES[corner], corner

        # the library's section of the corner reads that file with corner_factor at 1
        section = re.search(rf"^\.lib {corner}$(.*?)^\.endl {corner}$", library, re.M | re.S)
        assert section, f"no section {corner} in {model_library(kit)}"
        assert re.search(r"^\.param corner_factor=1$", section[1], re.M)
        assert re.search(rf"^\.include continuous/parameters_fet_{corner}\.spice$", section[1], re.M)

    values = sorted(kit.CORNER_VALUES.values())
    assert min(high - low for low, high in zip(values, values[1:])) > 2 * benches.MARKER_TOLERANCE


def test_a_garbled_marker_line_is_not_read(kit):
    with pytest.raises(AssertionError, match="set 0 times"):
        marker_in(f".param {kit.CORNER_PARAMETER} = {{0.0+corner_factor}}\n", kit.CORNER_PARAMETER)


# the seed expressions, run in ngspice without the kit's models

def picks(kit, design, conditions, folder):
    """Every seed, {net: [value at each condition]}, with the marker, temperature and supply of each
    (marker, temperature, supply) in `conditions` set in turn."""
    nets = [net.lower() for net, _, _ in benches.seeded_nets(design)]
    lines = ["* seeds", f".param {kit.CORNER_PARAMETER} = 0", ".param vdd = 1.8", benches.seed_parameters(design)]
    lines += [f"Vprobe_{net} probe_{net} 0 {{seed_{net}}}" for net in nets]
    lines += [".control", "set numdgt=15"]
    for marker, temp, vdd in conditions:
        lines += [f"alterparam {kit.CORNER_PARAMETER} = {marker:g}", f"alterparam {benches.TEMPERATURE} = {temp:g}",
                  f"alterparam vdd = {vdd:g}", "reset"]
        for net in nets:
            lines += [f"let seed_{net} = @vprobe_{net}[dc]", f"print seed_{net}"]
    # ngspice in batch mode fails a deck that runs no analysis
    lines += ["op", ".endc", ".end"]
    found = ngspice.run("\n".join(lines) + "\n", folder, "seeds")
    return {net: found[f"seed_{net.lower()}"] for net, _, _ in benches.seeded_nets(design)}


def grid(kit):
    return [(corner, temp, vdd) for corner in kit.CORNERS for temp in TEMPERATURES for vdd in SUPPLIES]


def stored(design, corner, temp, vdd):
    """The seeded nets of the operating point at one condition."""
    nodes = design.points[(corner, temp, vdd)]
    return {net: nodes[net] for net in benches.SEEDED}


def test_each_stored_point_is_picked_exactly(kit, tmp_path):
    design = bench_design()
    conditions = grid(kit)
    found = picks(kit, design, [(kit.CORNER_VALUES[corner], temp, vdd) for corner, temp, vdd in conditions],
                  tmp_path)
    for index, condition in enumerate(conditions):
        for net, values in found.items():
            assert values[index] == pytest.approx(stored(design, *condition)[net], abs=1e-12), (condition, net)


def test_a_point_between_lands_between(kit, tmp_path):
    """At 76 C and 1.89 V every seed lies within the four stored points around it."""
    design = bench_design()
    found = picks(kit, design, [(kit.CORNER_VALUES[corner], 76, 1.89) for corner in kit.CORNERS], tmp_path)
    for index, corner in enumerate(kit.CORNERS):
        around = [stored(design, corner, temp, vdd) for temp in (27.0, 125.0) for vdd in (1.8, 1.98)]
        for net, values in found.items():
            low, high = min(point[net] for point in around), max(point[net] for point in around)
            assert low <= values[index] <= high, (corner, net, low, values[index], high)


def test_quadratic_in_temperature_and_supply_is_followed_between_points(kit, tmp_path):
    def shape(place, temp, vdd):
        return 0.4 + 0.01 * place + 1e-3 * temp - 2e-6 * temp ** 2 + 0.2 * vdd - 0.05 * vdd ** 2 + 1e-4 * temp * vdd

    data = bench_data()
    for entry in data["operating_points"]:
        value = shape(kit.CORNERS.index(entry["corner"]), entry["temp_c"], entry["vdd_v"])
        entry["nodes"] = {name: round(value, 6) for name in entry["nodes"]}
    design = design_file.loaded(data)
    between = [(-10.0, 1.7), (76.0, 1.89), (100.0, 1.65)]
    conditions = [(kit.CORNER_VALUES[corner], temp, vdd) for corner in ("ss", "fs") for temp, vdd in between]
    found = picks(kit, design, conditions, tmp_path)
    for index, (marker, temp, vdd) in enumerate(conditions):
        place = next(place for place, corner in enumerate(kit.CORNERS) if kit.CORNER_VALUES[corner] == marker)
        assert found["vbn"][index] == pytest.approx(shape(place, temp, vdd), abs=5e-6)


# bad operating points

def fault(change):
    data = bench_data()
    change(data)
    with pytest.raises(DesignError) as caught:
        design_file.loaded(data)
    assert "\n" not in str(caught.value)
    return str(caught.value)


def without_point(corner, temp, vdd):
    def change(design):
        design["operating_points"] = [entry for entry in design["operating_points"]
                                      if (entry["corner"], entry["temp_c"], entry["vdd_v"]) != (corner, temp, vdd)]
    return change


def test_no_operating_points():
    assert fault(lambda design: design.pop("operating_points")) == "design: key 'operating_points': missing key"


@pytest.mark.parametrize("corner, temp, vdd", [("ss", 125.0, 1.98), ("tt", -40.0, 1.62), ("fs", 27.0, 1.8)])
def test_missing_condition(corner, temp, vdd):
    assert fault(without_point(corner, temp, vdd)) == (
        f"design: key 'operating_points': no point at {corner}, {temp:g} C, {vdd:g} V")


def test_missing_net():
    def change(design):
        del design["operating_points"][7]["nodes"]["vst"]
    assert fault(change) == "design: key 'operating_points[7].nodes.vst': missing key"


def test_garbled_value():
    def change(design):
        design["operating_points"][3]["nodes"]["vbn"] = "0.7"
    assert fault(change) == "design: key 'operating_points[3].nodes.vbn': must be a number"


def test_condition_off_the_grid():
    def change(design):
        design["operating_points"][0]["temp_c"] = 85.0
    assert fault(change) == "design: key 'operating_points[0].temp_c': 85 C is off the grid of -40, 27, 125 C"


def test_second_point_at_one_condition():
    def change(design):
        design["operating_points"].append(copy.deepcopy(design["operating_points"][5]))
    assert fault(change) == ("design: key 'operating_points[45]': a second point at tt, 27 C, 1.98 V, "
                            "also operating_points[5]")


def test_unknown_corner_name():
    def change(design):
        design["operating_points"][2]["corner"] = "nokit"
    assert fault(change) == "design: key 'operating_points[2].corner': 'nokit' is not a corner of kit sky130"


# every deck seeds alike

def test_zero_current_state_of_each_net():
    states = benches.states(bench_design())
    assert "v(xdut.vbp)={start == 0 ? seed_vbp : start == 1 ? vdd : 0}" in states
    assert "v(xdut.vbn)={start == 0 ? seed_vbn : start == 1 ? 0 : 0}" in states
    assert "v(xdut.vst)={start == 0 ? seed_vst : start == 1 ? 0 : 0}" in states


def test_only_the_loops_own_nets_are_held():
    """vr, vd1 and the tap outputs follow the loop's nets; holding them at zero current as well sent one sized
    block's zero state to vbp = -2.85 V at ss, -40 C, 1.98 V."""
    states = benches.states(bench_design())
    for node in ("v(xdut.vr)", "v(xdut.vd1)", "v(NBIAS1)", "v(PBIAS0)"):
        assert node not in states


def test_saturation_deck_seeds_as_the_dc_deck():
    design = bench_design()
    deck = saturation.deck(design)
    for part in (benches.seed_parameters(design), benches.seeds(design), benches.corner_check(design),
                 benches.select()):
        assert part in deck
