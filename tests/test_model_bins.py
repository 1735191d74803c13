"""Every transistor geometry of the general configuration reads a clean model bin at every corner.

ngspice checks each BSIM4 bin's parameters when it sets up a device, unless ng_nomodcheck is set, as our runner and
the sign-off tool set it. A bin that fails the check, such as the one that reads a negative Pclm for a
0.42 x 20 um pfet_01v8 at ss, then runs silently. Here each distinct geometry of the devices, their dummies and the
tap receivers is set up as one nf=1 finger without ng_nomodcheck, at -40, 27 and 125 C, and any complaint fails.
"""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from kongmbias.kits import load_kit, model_library
from kongmbias.netlist import MODELS

TEMPERATURES = (-40, 27, 125)
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
COMPLAINT = re.compile(r"^.*(?:checking parameters|fatal|warning|error|aborted|could not find a valid modelname).*$",
                       re.I | re.M)


def geometries(general):
    found = {(device["kind"], device["w_um"], device["l_um"]) for device in general.data["devices"]}
    found |= {(tap["receiver"]["kind"], tap["receiver"]["w_um"], tap["receiver"]["l_um"]) for tap in general.taps}
    return sorted(found)


def instance(kind, w_um, l_um):
    return f"X{kind}_{w_um:g}_{l_um:g}".replace(".", "p")


def check_bins(folder, corner, sizes):
    """Complaint lines of ngspice on one finger of each size at one corner, with the operating point that ran."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    kit = load_kit("sky130")
    lines = [f"* model bins at {corner}", f".lib {model_library(kit)} {corner}", "Vdd vdd 0 1.8"]
    for kind, w_um, l_um in sizes:
        model = kit.DEVICES[MODELS[kind]]
        if kind == "nmos":
            lines.append(f"{instance(kind, w_um, l_um)} vdd vdd 0 0 {model} w={w_um:g} l={l_um:g} nf=1")
        else:
            lines.append(f"{instance(kind, w_um, l_um)} 0 0 vdd vdd {model} w={w_um:g} l={l_um:g} nf=1")
    lines += [".control", f"foreach temperature {' '.join(map(str, TEMPERATURES))}", "  option temp=$temperature",
              "  op", "  let supply = v(vdd)", '  echo "ran at $temperature with $&supply V"', "end", ".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bins.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "bins.out").write_text(output)
    ran = re.findall(r"^ran at (\S+) with 1\.8 V$", output, re.M)
    return [line.strip() for line in COMPLAINT.findall(output)], ran, done.returncode


@pytest.fixture(scope="module")
def general_sizes(general):
    return geometries(general)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_every_geometry_reads_a_clean_bin(tmp_path, general_sizes, corner):
    complaints, ran, code = check_bins(tmp_path, corner, general_sizes)
    assert not complaints, f"{corner}: " + " | ".join(complaints)
    assert code == 0
    assert ran == [str(temperature) for temperature in TEMPERATURES]


def test_negative_pclm_bin_is_caught(tmp_path):
    """A 0.42 x 20 um start-up pull-up, on its own: the check must name the bin and the parameter."""
    complaints, _, _ = check_bins(tmp_path, "ss", [("pmos", 0.42, 20.0)])
    assert any("Pclm" in line and "is not positive" in line for line in complaints)
    assert any("pshort_model.41" in line for line in complaints)


# the kit module's list of bins that the engine avoids

DIRTY_AT = {"ss": [("pmos", 1.0, 2.0), ("pmos", 1.0, 8.0), ("pmos", 1.0, 20.0)],
            "ff": [("nmos", 0.5, 0.15), ("nmos", 4.0, 0.15), ("nmos", 0.5, 0.5), ("pmos", 1.0, 0.15),
                   ("pmos", 2.0, 0.15), ("pmos", 4.0, 0.15), ("pmos", 0.5, 2.0)]}


@pytest.mark.parametrize("corner", sorted(DIRTY_AT))
def test_each_listed_dirty_bin_fails_the_check(tmp_path, corner):
    # A fatal parameter stops ngspice at the first bad device, so each size runs on its own.
    def one(size):
        complaints, _, _ = check_bins(tmp_path / instance(*size), corner, [size])
        return size, " ".join(complaints).lower()

    with ThreadPoolExecutor(3) as pool:
        for (kind, w_um, l_um), text in pool.map(one, DIRTY_AT[corner]):
            assert f"model {instance(kind, w_um, l_um).lower()}:" in text, (kind, w_um, l_um)


def test_kit_lists_the_dirty_bins():
    kit = load_kit("sky130")
    listed = {(device, size) for device, sizes in kit.DIRTY_BINS.items() for size in sizes}
    found = {({"nmos": "nfet", "pmos": "pfet"}[kind], (w_um, l_um)) for sizes in DIRTY_AT.values()
             for kind, w_um, l_um in sizes}
    assert listed == found
