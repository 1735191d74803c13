"""Tests of the block's operating point solved from the gm/ID tables."""

import copy
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kongmbias import benches, circuit, design_file, loop, ngspice, saturation, schematic

ROOT = Path(__file__).resolve().parent.parent

# the second simulation's conditions: the typical corner, and the tightest headroom
CONDITIONS = (("tt", 27.0, 1.8), ("ss", -40.0, 1.62))
NODES = ("vbn", "vbp", "vcn", "vcp", "vr", "vd1", "vst")
NODE_AGREEMENT_V = 0.015
CURRENT_AGREEMENT_PCT = 2.0
SUPPLY_AGREEMENT_PCT = 3.0
HEADROOM_AGREEMENT_V = 0.02


def with_fingers(source, **fingers):
    changed = copy.deepcopy(source.data)
    for device in changed["devices"]:
        if device["name"] in fingers:
            device["fingers"] = fingers[device["name"]]
    return changed


# second simulation

def probe_deck(design):
    """The saturation deck, which is the dc bench with |VDS| - |VDSAT| of each device printed, with the nodes, the
    tree's gates, the supply current and the tap outputs printed too."""
    lines = []
    for net in NODES:
        lines += [f"let node_{net} = {benches.at_end(f'v(xdut.{net})')}", f'echo "node_{net} = $&node_{net}"']
    for net in circuit.TREE_NETS:
        lines += [f"let node_{net} = {benches.at_end(f'v(xdut.xtree.{net})')}", f'echo "node_{net} = $&node_{net}"']
    for tap in design.taps:
        name = tap["name"].lower()
        lines += [f"let node_{name} = {benches.at_end(f'v({name})')}", f'echo "node_{name} = $&node_{name}"']
    lines += [f"let supply = -{benches.at_end('i(vdd)')}", 'echo "supply = $&supply"']
    text = saturation.deck(design)
    assert text.count(".endc") == 1
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


@pytest.fixture(scope="module")
def simulated(general_module, tmp_path_factory):
    """{condition: figures} of the schematic at each condition."""
    design = general_module
    folder = tmp_path_factory.mktemp("loop")
    schematic.write(design, folder / "xschem", folder / "spice")
    cell = folder / "spice" / f"{design.top}.spice"
    deck = probe_deck(design)

    def one(condition):
        corner, temp, vdd = condition
        found = ngspice.bench(deck, [cell], folder / f"{corner}_{temp:g}_{vdd:g}", corner, f"{vdd:g}", f"{temp:g}",
                              expected=("supply",))
        return condition, {name: values[0] for name, values in found.items()}

    with ThreadPoolExecutor(len(CONDITIONS)) as pool:
        return dict(pool.map(one, CONDITIONS))


@pytest.fixture(scope="module")
def general_module():
    return design_file.load(ROOT / "views" / "general" / "design.json")


@pytest.fixture(scope="module")
def solved(full_tables, general_module):
    return {condition: loop.solve(full_tables, general_module.data, *condition) for condition in CONDITIONS}


@pytest.mark.parametrize("condition", CONDITIONS, ids=lambda condition: "_".join(f"{part}" for part in condition))
def test_nodes_match_ngspice(solved, simulated, condition):
    solution, figures = solved[condition], simulated[condition]
    for net in NODES:
        assert solution.nodes[net] == pytest.approx(figures[f"node_{net}"], abs=NODE_AGREEMENT_V), net


@pytest.mark.parametrize("condition", CONDITIONS, ids=lambda condition: "_".join(f"{part}" for part in condition))
def test_tree_gates_match_ngspice(solved, simulated, condition):
    solution, figures = solved[condition], simulated[condition]
    for net in circuit.TREE_NETS:
        assert solution.nodes[net] == pytest.approx(figures[f"node_{net}"], abs=NODE_AGREEMENT_V), net


@pytest.mark.parametrize("condition", CONDITIONS, ids=lambda condition: "_".join(f"{part}" for part in condition))
def test_tap_outputs_match_ngspice(solved, simulated, general_module, condition):
    solution, figures = solved[condition], simulated[condition]
    for tap in general_module.data["taps"]:
        name = tap["name"]
        assert solution.nodes[name] == pytest.approx(figures[f"node_{name.lower()}"], abs=NODE_AGREEMENT_V), name


@pytest.mark.parametrize("condition", CONDITIONS, ids=lambda condition: "_".join(f"{part}" for part in condition))
def test_supply_current_matches_ngspice(solved, simulated, condition):
    """The bench's supply current holds the receivers' currents, as the budget does."""
    assert solved[condition].supply_a * 1e6 == pytest.approx(simulated[condition]["supply"] * 1e6,
                                                            rel=SUPPLY_AGREEMENT_PCT / 100)


@pytest.mark.parametrize("condition", CONDITIONS, ids=lambda condition: "_".join(f"{part}" for part in condition))
def test_headroom_matches_ngspice(solved, simulated, condition):
    solution, figures = solved[condition], simulated[condition]
    compared = set()
    for name, value in solution.headroom.items():
        figure = f"{saturation.PREFIX}{name.lower()}"
        if figure in figures:
            assert value == pytest.approx(figures[figure] / 1e3, abs=HEADROOM_AGREEMENT_V), name
            compared.add(name)

    assert sorted(set(solution.headroom) - compared) == []


def test_saturation_deck_prints_every_device_whose_headroom_is_judged(solved, general_module):
    printed = {device.name for _, device in saturation.devices(general_module)}
    for solution in solved.values():
        assert sorted(set(solution.headroom) - printed) == []


def test_current_matches_ngspice(solved, simulated, general_module):
    """I1 from the nbias taps' currents, which carry ratio times I1."""
    for condition in CONDITIONS:
        solution = solved[condition]
        tap = general_module.data["taps"][0]
        delivered = solution.currents[tap["name"]] / tap["ratio"]
        assert delivered == pytest.approx(solution.i1_a, rel=CURRENT_AGREEMENT_PCT / 100)


class FlatBody(loop.Loop):
    """The loop with n1's body tied to its source, as if R were not under it."""

    def point(self, name, vgs, vds, vsb):
        return super().point(name, vgs, vds, 0.0 if name == "n1" else vsb)


def test_loop_without_body_effect_misses(full_tables, general_module, solved):
    """Without n1's body effect the loop's I1 moves by more than the agreement with ngspice."""
    flat = FlatBody(full_tables, general_module.data, *CONDITIONS[0]).solve(whole=False)
    assert abs(flat.i1_a / solved[CONDITIONS[0]].i1_a - 1) > CURRENT_AGREEMENT_PCT / 100


# ratios

def test_ratios_follow_the_finger_counts(general_module):
    devices = {device["name"]: device for device in general_module.data["devices"]}

    def strength(name):
        return devices[name]["fingers"] * devices[name]["w_um"] / devices[name]["l_um"]

    assert loop.ratios(general_module.data) == (strength("p2") / strength("p1"), strength("n1") / strength("n2"))
    doubled = with_fingers(general_module, p2=2 * devices["p2"]["fingers"])
    assert loop.ratios(doubled)[0] == pytest.approx(2 * loop.ratios(general_module.data)[0])


# pieces

def test_triode_current_below_the_table_scales_with_vds(full_tables, general_module):
    block = loop.Loop(full_tables, general_module.data, "tt", 27.0)
    edge = block.point("startup_kill", 0.7, loop.LEAST_VDS_V, 0.0)
    half = block.point("startup_kill", 0.7, loop.LEAST_VDS_V / 2, 0.0)
    assert half.id == pytest.approx(edge.id / 2)


def test_backward_device_is_refused(full_tables, general_module):
    block = loop.Loop(full_tables, general_module.data, "tt", 27.0)
    with pytest.raises(loop.TableError, match="conducts backwards"):
        block.point("startup_kill", 0.7, -0.01, 0.0)


def test_fixed_point_that_does_not_settle_names_its_node():
    with pytest.raises(loop.LoopError, match="vbn found no fixed point after 5 passes"):
        loop.fixed_point(lambda value: 1.0 - value, 0.2, passes=5, what="vbn")


def test_branch_current_brackets_a_ringing_branch(full_tables, general_module):
    """A branch whose fixed point rings (gain -2 around its answer) is still solved by the bracket."""
    block = loop.Loop(full_tables, general_module.data, "tt", 27.0)
    answer = 2e-6
    found = block.branch_current(lambda current: answer * (answer / current) ** 2, 1e-6, 1e-4, "test")
    assert found == pytest.approx(answer, rel=1e-6)


def test_branch_without_an_answer_fails(full_tables, general_module):
    block = loop.Loop(full_tables, general_module.data, "tt", 27.0)
    with pytest.raises(loop.LoopError, match="has no running current"):
        block.branch_current(lambda current: 2 * current, 1e-6, 1e-4, "test")


# refusals

def test_no_running_state(full_tables, general_module):
    devices = {device["name"]: device for device in general_module.data["devices"]}
    starved = with_fingers(general_module, n1=devices["n2"]["fingers"])
    mirror, ratio = loop.ratios(starved)
    assert mirror * ratio <= 1
    with pytest.raises(loop.LoopError) as caught:
        loop.solve(full_tables, starved, "tt", 27.0)
    message = str(caught.value)
    assert "no running state" in message and "\n" not in message


def test_lookup_failure_is_one_loop_line(full_tables, general_module):
    with pytest.raises(loop.LoopError) as caught:
        loop.solve(full_tables, general_module.data, "tt", 85.0)
    message = str(caught.value)
    assert message.startswith("tt, 85 C, 1.8 V: ") and "temperature 85 C is not in the table" in message
    assert "\n" not in message


def test_every_probed_net_is_solved(solved, general_module):
    for solution in solved.values():
        for net in (*circuit.PROBES, *circuit.TREE_NETS, *(tap["name"] for tap in general_module.data["taps"])):
            assert net in solution.nodes
