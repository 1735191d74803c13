"""The gmr, line and mc decks: their figures on stand-in blocks whose currents are known, and on the committed
schematic against n1's own fingers and against separate dc runs."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kongmbias import benches, design_file, record
from kongmbias.ngspice import SimulationError
from tests.benchrun import run
from tests.test_benches import NOMINAL, stand_in, taps
from tests.test_seeds import bench_design

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "views" / "general" / "spice" / "gmbias_general.spice"
RECORD = ROOT / "designs" / "general.record.toml"
# replica against n1's own fingers, and a receiver's g*R against n1's
REPLICA_AGREEMENT = 0.005
RECEIVER_AGREEMENT = 0.01
# n1's labelled nets, held in the stand-in
HELD = {"vbn": 0.75, "vd1": 0.6, "vr": 0.1}
# the string's lower end where a device sits below it, held in the stand-in
BOTTOM, BOTTOM_V = "vr_bottom", 0.025
SLOPES = {"NBIAS0": 0.01, "NBIAS1": 0.02, "PBIAS0": -0.03, "PBIAS1": 0.04}
LOAD_OHM = 100e3


@pytest.fixture(scope="module")
def first_cut():
    return bench_design()


def outcome(deck, text, folder, **condition):
    """The deck's figures on a stand-in cell, or the error that ended the run."""
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "stand_in.spice"
    cell.write_text(text)
    try:
        return run(deck.replace("Xdut", ".param start = 0\nXdut", 1), [cell], folder, **condition)
    except SimulationError as error:
        return error


def held(nets, text=None):
    """A stand-in, by default the one of equal taps, with nets held at given voltages, each through 1 ohm, which
    KLU needs under an .ic."""
    text = stand_in(taps()) if text is None else text
    for net, volts in nets.items():
        text = text.replace(f"R{net} {net} VSS 1meg", f"V{net} {net}_drive VSS {volts}\nR{net} {net}_drive {net} 1")
    return text


def with_bottom(text):
    return text.replace(".ends gmbias_general", f"R{BOTTOM} {BOTTOM} VSS 1meg\n.ends gmbias_general")


def supplied(slopes, load_ohm):
    """Taps whose current moves linearly with the supply, each by its own fraction per volt of its current at
    1.8 V, and a resistor that draws a known current from the supply."""
    lines = [".subckt gmbias_general VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1"]
    lines += [f"R{net} {net} VSS 1meg" for net in benches.PROBES]
    for name, slope in slopes.items():
        current = f"{NOMINAL} * (1 + ({slope}) * (V(VDD) - 1.8))"
        ends = f"VDD {name}" if name.startswith("NBIAS") else f"{name} VSS"
        lines += [f"B{name} {ends} I = {current}", f"R{name} {name} VSS 1e12"]
    lines += [f"Rload VDD VSS {load_ohm:g}", ".ends gmbias_general"]
    return "\n".join(lines) + "\n"


def levels(values):
    return stand_in({name: (level, level, 0, level) for name, level in values.items()})


def single_fingers(design):
    """A deck of one replica finger at the held voltages and of one nbias receiver carrying the stand-in's tap
    current, each read by operating point, as a second simulation of the gmr deck's figures."""
    kit, block = design.kit, design.block
    reference = block.device(benches.REFERENCE)
    receiver = next(tap for tap in block.taps if tap.kind == "nbias").receiver
    model = kit.DEVICES["nfet"]
    lines = ["* one replica finger and one receiver",
             *(f"V{net} {net} 0 {volts}" for net, volts in HELD.items()),
             f"Xfinger vd1 vbn vr 0 {model} w={reference.w_um:g} l={reference.l_um:g} nf=1",
             f"Ireceiver 0 rx {NOMINAL}",
             *(f"Xreceiver_{index} rx rx 0 0 {model} w={receiver.w_um:g} l={receiver.l_um:g} nf=1"
               for index in range(receiver.fingers)),
             ".control",
             "op"]
    for name, instance, quantity in (("finger_gm", "finger", "gm"), ("finger_id", "finger", "id"),
                                     ("receiver_gm", "receiver_0", "gm")):
        lines += [f"let {name} = @m.x{instance}.m{model}[{quantity}]", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", reference.fingers, receiver.fingers


# stand-ins

@pytest.fixture(scope="module")
def stand_ins(first_cut, tmp_path_factory):
    root = tmp_path_factory.mktemp("figures")
    check, fingers, receiver_fingers = single_fingers(first_cut)
    cases = {
        "gmr_1": (benches.gmr(first_cut, 1.0), held(HELD)),
        "gmr_0.5": (benches.gmr(first_cut, 0.5), held(HELD)),
        "gmr_dead": (benches.gmr(first_cut, 1.0), held({"vbn": 0.0, "vd1": 0.6, "vr": 0.1})),
        "gmr_bottom": (benches.gmr(first_cut, 1.0, bottom=BOTTOM),
                       held({**HELD, BOTTOM: BOTTOM_V}, with_bottom(stand_in(taps())))),
        "line": (benches.line(first_cut), supplied(SLOPES, LOAD_OHM)),
        "mc": (benches.mc(first_cut), held(HELD, levels({"NBIAS0": 1.0, "NBIAS1": 1.1, "PBIAS0": 0.9,
                                                          "PBIAS1": 1.2}))),
        "mc_swapped": (benches.mc(first_cut), held(HELD, levels({"NBIAS0": 1.1, "NBIAS1": 1.0, "PBIAS0": 1.2,
                                                                  "PBIAS1": 0.9}))),
        "mc_dead": (benches.mc(first_cut), held({"vbn": 0.0, "vd1": 0.6, "vr": 0.1})),
    }
    with ThreadPoolExecutor(3) as pool:
        found = dict(zip(cases, pool.map(lambda name: outcome(*cases[name], root / name), cases)))
        found["single"] = run(check, [], root / "single")
    found["fingers"] = (fingers, receiver_fingers)
    return found


def figures(found):
    assert not isinstance(found, SimulationError), found
    return found


def test_gmr_is_the_replica_gm_over_id_times_vr(stand_ins):
    single = stand_ins["single"]
    fingers, _ = stand_ins["fingers"]
    found = figures(stand_ins["gmr_1"])
    gm_over_id = single["finger_gm"][0] / single["finger_id"][0]
    assert found["gmr"] == [pytest.approx(gm_over_id * HELD["vr"], rel=1e-4)]
    assert found["i1_ua"] == [pytest.approx(fingers * single["finger_id"][0] * 1e6, rel=1e-4)]


def test_receiver_gmr_is_its_gm_times_r_over_the_ratio(stand_ins, first_cut):
    single = stand_ins["single"]
    fingers, receiver_fingers = stand_ins["fingers"]
    found = figures(stand_ins["gmr_1"])
    resistance = HELD["vr"] / (fingers * single["finger_id"][0])
    ratios = [tap["ratio"] for tap in first_cut.taps if tap["kind"] == "nbias"]
    expected = [receiver_fingers * single["receiver_gm"][0] * resistance / ratio for ratio in ratios]
    assert found["receiver_gmr"] == pytest.approx(expected, rel=1e-3)


def test_gmr_takes_the_strings_own_drop_above_a_device_below_it(stand_ins):
    single = stand_ins["single"]
    found = figures(stand_ins["gmr_bottom"])
    gm_over_id = single["finger_gm"][0] / single["finger_id"][0]
    assert found["gmr"] == [pytest.approx(gm_over_id * (HELD["vr"] - BOTTOM_V), rel=1e-4)]
    assert found["gmr"][0] < figures(stand_ins["gmr_1"])["gmr"][0] * 0.8


def test_gmr_without_a_device_below_the_string_reads_vr_alone(first_cut):
    assert benches.gmr(first_cut, 1.0, bottom=None) == benches.gmr(first_cut, 1.0)
    assert "v(xdut.vr_bottom)" in benches.gmr(first_cut, 1.0, bottom=BOTTOM)


@pytest.mark.parametrize("case, recorded", [("gmr_1", 1.0), ("gmr_0.5", 0.5)])
def test_gmr_deviation_is_against_the_recorded_value(stand_ins, case, recorded):
    """The printed gmr has six digits, so the deviation is compared as a factor."""
    found = figures(stand_ins[case])
    assert 1 + found["gmr_dev_pct"][0] / 100 == pytest.approx(found["gmr"][0] / recorded, rel=1e-5)


def test_gmr_without_a_record_prints_no_deviation(first_cut):
    deck = benches.gmr(first_cut, None)
    assert 'echo "gmr = ' in deck and "gmr_dev_pct" not in deck


@pytest.fixture(scope="module")
def floors(first_cut, stand_ins, tmp_path_factory):
    """The gmr deck of designs whose least live current, a quarter of I1, lies 1 % above and 1 % below the
    replica's current, with every tap well above its own floor."""
    root = tmp_path_factory.mktemp("floors")
    replica_ua = figures(stand_ins["gmr_1"])["i1_ua"][0]
    found = {}
    for name, factor in (("above", 1.01), ("below", 0.99)):
        design = design_file.loaded(dict(first_cut.data, current_ua=4 * replica_ua * factor))
        level = 0.5 * design.current_ua * 1e-6 / NOMINAL
        text = held(HELD).replace("(start == 0 ? 1 :", f"(start == 0 ? {level:.6g} :")
        found[name] = outcome(benches.gmr(design, 1.0), text, root / name)
    return found


def test_replica_just_below_the_floor_voids_the_run(floors):
    assert isinstance(floors["above"], SimulationError)
    assert "void: replica_id below" in str(floors["above"])


def test_replica_just_above_the_floor_runs(floors):
    assert len(figures(floors["below"])["gmr"]) == 1


def test_dead_replica_voids_the_gmr_run(stand_ins):
    assert isinstance(stand_ins["gmr_dead"], SimulationError)
    assert "void: replica_id below" in str(stand_ins["gmr_dead"])


def test_line_sensitivity_is_each_tap_over_the_span(stand_ins):
    found = figures(stand_ins["line"])
    expected = [100 * abs(slope) for slope in SLOPES.values()]
    assert found["tap_sens_pct_per_v"] == pytest.approx(expected, rel=1e-3)


def test_supply_current_holds_the_block_and_the_receivers(stand_ins):
    found = figures(stand_ins["line"])
    expected = []
    for vdd in (1.62, 1.8, 1.98):
        taps_ua = sum(NOMINAL * 1e6 * (1 + slope * (vdd - 1.8)) for slope in SLOPES.values())
        expected.append(vdd / LOAD_OHM * 1e6 + taps_ua)
    assert found["idd_ua"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("case, ntap, ptap", [("mc", 10 / 11, 9 / 12), ("mc_swapped", 11 / 10, 12 / 9)])
def test_tap_ratios_set_the_first_tap_of_a_kind_over_the_next(stand_ins, case, ntap, ptap):
    found = figures(stand_ins[case])
    assert found["ntap_ratio"] == [pytest.approx(ntap, rel=1e-4)]
    assert found["ptap_ratio"] == [pytest.approx(ptap, rel=1e-4)]


def test_mc_divides_each_tap_by_its_ratio(stand_ins):
    assert figures(stand_ins["mc"])["itap_norm_ua"] == pytest.approx([10.0, 11.0, 9.0, 12.0], abs=1e-3)


def test_mc_reads_i1_from_the_replica(stand_ins):
    single = stand_ins["single"]
    fingers, _ = stand_ins["fingers"]
    found = figures(stand_ins["mc"])
    assert found["i1_ua"] == [pytest.approx(fingers * single["finger_id"][0] * 1e6, rel=1e-4)]


def test_mc_voids_a_replica_off_its_nets(stand_ins):
    assert isinstance(stand_ins["mc_dead"], SimulationError)
    assert "void: replica_id below" in str(stand_ins["mc_dead"])


# the committed schematic

def n1_vectors(design, quantity):
    count = design.block.device(benches.REFERENCE).fingers
    return [f"@m.xdut.xcore.x{benches.REFERENCE}_{index}.m{design.kit.DEVICES['nfet']}[{quantity}]"
            for index in range(count)]


TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.62, 1.8, 1.98)


@pytest.fixture(scope="module")
def schematic_runs(general, tmp_path_factory):
    root = tmp_path_factory.mktemp("schematic")
    recorded = record.read(RECORD, general).gmr
    also = {"n1_gm": n1_vectors(general, "gm"), "n1_id": n1_vectors(general, "id"), "n1_vr": ["v(xdut.vr)"]}
    runs = {f"gmr_{temp}": (benches.gmr(general, recorded, also), dict(temp=temp)) for temp in TEMPERATURES}
    runs["line"] = (benches.line(general), {})
    runs |= {f"dc_{vdd}": (benches.dc(general), dict(vdd=vdd)) for vdd in SUPPLIES}
    with ThreadPoolExecutor(3) as pool:
        found = pool.map(lambda name: run(runs[name][0], [SCHEMATIC], root / name, **runs[name][1]), runs)
        return dict(zip(runs, found))


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_replica_gmr_agrees_with_n1_on_the_schematic(schematic_runs, temp):
    found = schematic_runs[f"gmr_{temp}"]
    direct = found["n1_gm"][0] / found["n1_id"][0] * found["n1_vr"][0]
    assert found["gmr"][0] == pytest.approx(direct, rel=REPLICA_AGREEMENT)
    assert found["i1_ua"][0] == pytest.approx(found["n1_id"][0] * 1e6, rel=REPLICA_AGREEMENT)


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_receiver_gmr_follows_n1(schematic_runs, temp):
    found = schematic_runs[f"gmr_{temp}"]
    assert found["receiver_gmr"] == pytest.approx([found["gmr"][0]] * 2, rel=RECEIVER_AGREEMENT)


def test_line_sensitivity_agrees_with_three_dc_runs(schematic_runs, general):
    """The line deck's first tap against a hand calculation from dc runs at the ends and the middle of the span."""
    currents = [schematic_runs[f"dc_{vdd}"]["iref_ua"][0] for vdd in SUPPLIES]
    by_hand = 100 * abs(currents[2] - currents[0]) / (currents[1] * (SUPPLIES[2] - SUPPLIES[0]))
    assert schematic_runs["line"]["tap_sens_pct_per_v"][0] == pytest.approx(by_hand, rel=1e-3)
    assert by_hand > 0.1
