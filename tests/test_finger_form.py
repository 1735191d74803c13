"""The kit's corner models treat one instance of nf=32 differently from single fingers.

One nfet_01v8 finger of w = 1 um and l = 1 um at VGS = 0.62 V, VDS = 0.5 V and 27 C is simulated once as its own
instance and once as a thirty-second of a w = 32 um, nf = 32 instance. At tt the two agree. At the skewed corners
they differ by up to 19 %, which is why the netlist writes every finger as an instance of its own. Should a later
kit treat the two forms alike at sf, the first test fails and the finger form can be revisited.
"""

from concurrent.futures import ThreadPoolExecutor

import pytest

from kongmbias import ngspice
from kongmbias.kits import load_kit, model_library

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FINGERS = 32


def difference_pct(folder, corner):
    """Drain current of one finger within the nf=32 instance, against the single finger, in %."""
    kit = load_kit("sky130")
    nfet = kit.DEVICES["nfet"]
    deck = f"""* one finger alone and within an nf={FINGERS} instance
.lib {model_library(kit)} {corner}
.temp 27
Vgate g 0 0.62
Vsingle single 0 0.5
Vmany many 0 0.5
Xsingle single g 0 0 {nfet} w=1 l=1 nf=1
Xmany many g 0 0 {nfet} w={FINGERS} l=1 nf={FINGERS}
.control
op
let difference = 100 * (i(vmany) / {FINGERS} / i(vsingle) - 1)
echo "difference_pct = $&difference"
.endc
.end
"""
    return ngspice.run(deck, folder, "finger", expected=["difference_pct"])["difference_pct"][0]


@pytest.fixture(scope="module")
def differences(tmp_path_factory):
    root = tmp_path_factory.mktemp("finger_form")
    with ThreadPoolExecutor(3) as pool:
        return dict(zip(CORNERS, pool.map(lambda corner: difference_pct(root / corner, corner), CORNERS)))


def test_sf_still_treats_the_forms_differently(differences):
    assert -17 < differences["sf"] < -10


def test_tt_treats_the_forms_alike(differences):
    assert abs(differences["tt"]) < 0.1


def test_other_skewed_corners_differ_too(differences):
    for corner in ("ss", "ff", "fs"):
        assert abs(differences[corner]) > 5, corner
