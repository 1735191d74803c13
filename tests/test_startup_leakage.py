"""A second zero state that leakage opens: vbn held up while the NMOS cascodes are off.

With 1 Gohm from every node to ground (ngspice's rshunt), a kill device gated by vbn alone can sit in a state where
vbn is about 0.63 V and vcn about 0 V. The kill device is on, so the injectors are off, and the core carries no
current. The design kills through two devices in series, gated by vbn and vcn, and leaves that state. Both
variants start the startup bench's zero-state run from that state instead of the all-off one, at tt and 27 C on
the schematic netlist.
"""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from kongmbias import benches, schematic
from kongmbias.ngspice import SimulationError
from tests.benchrun import run

HELD_UP = {"vbn": 0.63, "vbp": 1.08, "vcn": 0.0, "vcp": 0.94, "vst": 0.43}


def vbn_only_kill(path):
    """The start-up cell with the kill pair replaced by the vbn-gated fingers alone, drained at vst."""
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("Xstartup_kill_vcn_")]
    kept = [re.sub(r"^(Xstartup_kill_\d+) vst_kill ", r"\1 vst ", line) for line in kept]
    fingers = len(lines) - len(kept)
    assert fingers and sum(line.startswith("Xstartup_kill_") and " vst vbn VSS " in line for line in kept) == fingers
    path.write_text("\n".join(kept) + "\n")


def from_held_up_state(general, folder, vbn_only):
    schematic.write(general, folder / "xschem", folder)
    if vbn_only:
        vbn_only_kill(folder / "gmbias_general_startup.spice")
    deck = benches.startup(general).replace("\n", "\n.option rshunt=1e9\n", 1)
    for net, value in HELD_UP.items():
        deck, count = re.subn(rf"(v\(xdut\.{net}\)=\{{start == 0 \? [^:]+ : start == 1 \? )[^:]+ :", rf"\g<1>{value} :", deck)
        assert count == 1
    return run(deck, [folder / "gmbias_general.spice"], folder, tolerated=benches.may_fail(general))


@pytest.fixture(scope="module")
def results(general, tmp_path_factory):
    """{vbn_only: figures, or the SimulationError of a void run}, so that one variant's void fails its own test."""
    root = tmp_path_factory.mktemp("leakage")

    def one(only):
        try:
            return from_held_up_state(general, root / str(only), only)
        except SimulationError as error:
            return error

    with ThreadPoolExecutor(2) as pool:
        return dict(zip((False, True), pool.map(one, (False, True))))


def figures(results, vbn_only):
    found = results[vbn_only]
    if isinstance(found, SimulationError):
        pytest.fail(str(found))
    return found


def test_kill_pair_leaves_the_held_up_state(results):
    found = figures(results, False)
    assert min(found["zero_state_pct"]) > 90
    assert found["t90_us"][0] < 20


# Listed miss: since every finger is its own instance, the single kill leaves this state within the zero-state run
# too (every tap at 100 %). The state was found on the nf form of the netlist. We keep the kill pair. On the
# engine-sized block the single-kill run is void instead: ngspice ends its zero-state run with vr outside the supply.
@pytest.mark.xfail(strict=True, reason="listed miss: the per-finger netlist leaves the held-up state with the single kill")
def test_vbn_only_kill_stays_in_the_held_up_state(results):
    assert max(figures(results, True)["zero_state_pct"]) < 10
