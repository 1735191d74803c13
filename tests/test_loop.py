"""Tests of the loop solved from the gm/ID tables."""

import copy
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kongmbias import benches, loop, netlist, ngspice
from kongmbias.first_cut import design
from kongmbias.kits import load_kit
from kongmbias.spec import load

GENERAL = Path(__file__).parent.parent / "designs" / "general.toml"
TEMPERATURES = (27.0, 125.0)
AGREEMENT_PCT = 3.0
PROBES = ("probe_id", "probe_gm", "probe_vr")


@pytest.fixture(scope="module")
def general():
    return design(load(GENERAL))


def with_fingers(source, **fingers):
    changed = copy.deepcopy(source)
    for device in changed["devices"]:
        if device["name"] in fingers:
            device["fingers"] = fingers[device["name"]]
    return changed


# second simulation

def probe_deck(source):
    """The dc bench with n1's current and gm, summed over its fingers, and the drop on R printed at its end."""
    model = load_kit(source["kit"]).DEVICES["nfet"]
    count = next(device["fingers"] for device in source["devices"] if device["name"] == "n1")

    def total(quantity):
        return " + ".join(f"@m.xdut.xcore.xn1_{index}.m{model}[{quantity}]" for index in range(count))

    lines = [f"let probe_id = {total('id')}",
             f"let probe_gm = {total('gm')}",
             f"let probe_vr = {benches.at_end('v(xdut.vr)')}"]
    lines += [f'echo "{name} = $&{name}"' for name in PROBES]
    text = benches.dc(source)
    assert text.count(".endc") == 1
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


@pytest.fixture(scope="module")
def simulated(general, tmp_path_factory):
    """{temperature: (I1 in A, g_mn1 in S, g_mn1*R)} of the dc bench at tt and 1.8 V."""
    folder = tmp_path_factory.mktemp("dc")
    netlist.write(general, folder / "spice")
    cell = folder / "spice" / f"{general['top']}.spice"
    deck = probe_deck(general)

    def one(temp):
        found = ngspice.bench(deck, [cell], folder / f"temp_{temp:g}", "tt", "1.8", f"{temp:g}", expected=PROBES)
        current, gm, drop = (found[name][0] for name in PROBES)
        return temp, (current, gm, gm * drop / current)

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, TEMPERATURES))


def errors_pct(solution, figures):
    predicted = (solution.i1_a, solution.gm_s, solution.gmr)
    names = ("I1", "g_mn1", "g_mn1*R")
    return {name: 100 * (table / spice - 1) for name, table, spice in zip(names, predicted, figures)}


class FlatBody:
    """n1's lookup with its source-body voltage held at zero; n2 and the cascodes pass through vgs_for."""

    def __init__(self, table):
        self.table = table

    def point(self, width, length, temp, vgs, vds, vsb):
        return self.table.point(width, length, temp, vgs, vds, 0.0)

    def vgs_for(self, current, width, length, temp, vds, vsb):
        return self.table.vgs_for(current, width, length, temp, vds, vsb)


class NoBodyLoop(loop.Loop):
    """The loop with n1's body tied to its source, as if R were not under it."""

    def state(self, current):
        # n1 is the only point() lookup of state(), so the swap leaves n2 and the cascodes as they were
        table, self.nfet = self.nfet, FlatBody(self.nfet)
        try:
            return super().state(current)
        finally:
            self.nfet = table


# ratios

def test_ratios_of_general(general):
    """p2 is 4 fingers of 4/1 um against p1's 8, so m = 16/32 = 0.5; n1 is 32 fingers of 1/1 um against n2's 4,
    so K = 32/4 = 8."""
    assert loop.ratios(general) == (0.5, 8.0)


@pytest.mark.parametrize("fingers, mirror", [(8, 1.0), (16, 2.0)], ids=["p2_as_p1", "p2_twice_p1"])
def test_mirror_ratio_follows_p2(general, fingers, mirror):
    assert loop.ratios(with_fingers(general, p2=fingers)) == (mirror, 8.0)


# running state against ngspice

@pytest.mark.parametrize("temp", TEMPERATURES)
def test_loop_matches_ngspice(tables, general, simulated, temp):
    solution = loop.solve(tables, general, "tt", temp)
    errors = errors_pct(solution, simulated[temp])
    assert all(abs(error) < AGREEMENT_PCT for error in errors.values()), errors


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_loop_without_body_effect_misses_ngspice(tables, general, simulated, temp):
    solution = NoBodyLoop(tables, general, "tt", temp).solve()
    errors = errors_pct(solution, simulated[temp])
    assert all(abs(error) > AGREEMENT_PCT for error in errors.values()), errors


# refusals

@pytest.mark.parametrize("fingers", [4, 8], ids=["mk_0.5", "mk_1"])
def test_no_running_state(tables, general, fingers):
    starved = with_fingers(general, n1=fingers)
    mirror, ratio = loop.ratios(starved)
    assert mirror * ratio <= 1
    with pytest.raises(loop.LoopError) as caught:
        loop.solve(tables, starved, "tt", 27.0)
    message = str(caught.value)
    assert message.startswith("tt, 27 C: ") and "no running state" in message
    assert "\n" not in message


def test_lookup_failure_is_one_loop_line(tables, general):
    with pytest.raises(loop.LoopError) as caught:
        loop.solve(tables, general, "tt", 85.0)
    message = str(caught.value)
    assert message.startswith("tt, 85 C: ") and "temperature 85 C is not in the table" in message
    assert "\n" not in message
