"""The predict command: its replica against n1's own fingers, the sign of its figure and its refusals."""

import json
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kongmbias import benches, design_file, predict, schematic
from kongmbias.kits import load_kit, model_library

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "predict_design.json"
# the case design's own schematic, written once per session
SCHEMATIC = Path(tempfile.mkdtemp(prefix="predict-schematic-")) / "gmbias_general.spice"
# replica against the sum of n1's fingers
AGREEMENT = 0.005
CONDITIONS = {
    "tt_27": ("tt", 27, 1.8),
    "ss_cold": ("ss", -40, 1.62),
    "ff_hot": ("ff", 125, 1.98),
    "fs_cold": ("fs", -40, 1.8),
}


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module", autouse=True)
def schematic_netlist(design):
    schematic.write(design, SCHEMATIC.parent / "xschem", SCHEMATIC.parent)
    return SCHEMATIC


def header(folder, corner, temp, vdd):
    """The sign-off tool's header of one condition: the kit's models, seed, temperature and supply."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    kit = load_kit("sky130")
    path.write_text(f".lib {model_library(kit)} {corner}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def environment(folder, condition, netlist=SCHEMATIC, **changed):
    corner, temp, vdd = condition
    told = {"SIGNOFF_HEADER": str(header(folder, corner, temp, vdd)), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner,
            "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd), "SIGNOFF_SEED": ""}
    return {**os.environ, **told, **changed}


def command(design_path, told):
    return subprocess.run([sys.executable, "-m", "kongmbias.predict", str(design_path)], cwd=ROOT, env=told,
                          capture_output=True, text=True)


def refused(done, reason):
    """Exit 1, nothing on stdout and one line on stderr that holds the reason."""
    lines = done.stderr.strip().splitlines()
    assert (done.returncode, done.stdout, len(lines)) == (1, "", 1), done.stderr
    assert reason in lines[0]


def n1_fingers(design):
    count = design.block.device(predict.REFERENCE).fingers
    return [f"@m.xdut.xcore.x{predict.REFERENCE}_{index}.m{design.kit.DEVICES['nfet']}[gm]" for index in range(count)]


# runs on the schematic, where @m reaches n1's own fingers

@pytest.fixture(scope="module")
def schematic_runs(design, tmp_path_factory):
    root = tmp_path_factory.mktemp("predict")

    def replica_check(item):
        name, (corner, temp, vdd) = item
        folder = root / name
        return name, predict.measure(design, header(folder, corner, temp, vdd), SCHEMATIC, folder,
                                     also={"n1_gm_us": n1_fingers(design)})

    def whole_command():
        folder = root / "command"
        return command(DESIGN, environment(folder, CONDITIONS["tt_27"]))

    with ThreadPoolExecutor(3) as pool:
        checks = pool.map(replica_check, CONDITIONS.items())
        ran = pool.submit(whole_command)
        return dict(checks), ran.result()


@pytest.mark.parametrize("name", CONDITIONS)
def test_replica_agrees_with_n1_fingers(schematic_runs, name):
    found = schematic_runs[0][name]
    assert found["n1_gm_us"] > 100
    assert found[predict.MEASURED] == pytest.approx(found["n1_gm_us"], rel=AGREEMENT)


def test_command_prints_its_error_alone(schematic_runs, design):
    done = schematic_runs[1]
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert (name, done.stdout.count("\n")) == (predict.FIGURE, 1)
    predicted = predict.operating_point(design, *CONDITIONS["tt_27"])["gm_us"]
    measured = schematic_runs[0]["tt_27"][predict.MEASURED]
    assert float(value) == pytest.approx(100 * (predicted - measured) / measured, abs=1e-3)


# sign

@pytest.mark.parametrize("predicted, measured, error", [(190.0, 180.0, 5.5556), (180.0, 190.0, -5.2632),
                                                        (180.0, 180.0, 0.0)])
def test_error_is_the_prediction_over_the_measurement(predicted, measured, error):
    assert predict.error_pct(predicted, measured) == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("measured", [0.0, -180.0])
def test_measured_gm_at_or_below_zero_fails(measured):
    with pytest.raises(predict.PredictError, match="not above zero"):
        predict.error_pct(180.0, measured)


# deck

def test_replica_is_n1_finger_by_finger(design):
    text = predict.deck(design, DESIGN, SCHEMATIC)
    fingers = [line.split() for line in text.splitlines() if line.startswith(f"X{benches.REPLICA}_")]
    assert len(fingers) == 32
    assert all(words[1:5] == ["replica_drain", "replica_gate", "replica_source", "0"]
               and words[6:8] == ["w=1", "l=1"] for words in fingers)
    for terminal, net in (("gate", "vbn"), ("drain", "vd1"), ("source", "vr")):
        assert f"E{benches.REPLICA}_{terminal} {benches.REPLICA}_{terminal} 0 xdut.{net} 0 1" in text
    assert text.index("save all @m.xreplica_0.") < text.index("\ntran ")


# refusals

@pytest.mark.parametrize("name", predict.ENVIRONMENT)
def test_missing_variable_fails(tmp_path, name):
    told = environment(tmp_path, CONDITIONS["tt_27"])
    del told[name]
    refused(command(DESIGN, told), f"{name} is not set")


def test_unreadable_temperature_fails(tmp_path):
    refused(command(DESIGN, environment(tmp_path, CONDITIONS["tt_27"], SIGNOFF_TEMP="hot")),
            "SIGNOFF_TEMP is 'hot', not a number")


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 85, 1.8), ("tt", 27, 1.7), ("nokit", 27, 1.8)])
def test_missing_condition_fails(tmp_path, corner, temp, vdd):
    refused(command(DESIGN, environment(tmp_path, (corner, temp, vdd))),
            f"no operating point at {corner}, {temp:g} C, {vdd:g} V")


def test_garbled_design_fails(tmp_path):
    refused(command(CASES / "predict_garbled.json", environment(tmp_path, CONDITIONS["tt_27"])), "not valid JSON")


def test_missing_design_fails(tmp_path):
    refused(command(tmp_path / "design.json", environment(tmp_path, CONDITIONS["tt_27"])), "cannot read the design")


def broken(design, tmp_path, change):
    changed = json.loads(json.dumps(design.data))
    change(changed)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(changed))
    return path


def _entry(design, corner="tt", temp=27.0, vdd=1.8):
    return next(point for point in design["operating_points"]
                if (point["corner"], point["temp_c"], point["vdd_v"]) == (corner, temp, vdd))


@pytest.mark.parametrize("change, reason", [
    (lambda d: d.pop("operating_points"), "key 'operating_points': missing key"),
    (lambda d: _entry(d).update(gm_us="184.6"), ".gm_us': must be a number"),
    (lambda d: _entry(d).update(gm_us=0), ".gm_us': must be greater than zero"),
    (lambda d: _entry(d).pop("vdd_v"), ".vdd_v': missing key"),
    (lambda d: d["operating_points"].append(dict(_entry(d))), "a second point at tt, 27 C, 1.8 V"),
    (lambda d: _entry(d, "ss", -40.0, 1.62)["nodes"].pop("vbn"), "nodes.vbn': missing key"),
    (lambda d: d["devices"].pop(0), "key 'devices': device n1 is missing"),
])
def test_garbled_operating_point_fails(design, tmp_path, change, reason):
    refused(command(broken(design, tmp_path, change), environment(tmp_path, CONDITIONS["tt_27"])), reason)


def test_missing_netlist_fails(tmp_path):
    told = environment(tmp_path, CONDITIONS["tt_27"], netlist=tmp_path / "cells.spice")
    refused(command(DESIGN, told), "cells.spice does not exist")


def stand_in(design):
    """A block with the top cell's ports, its labelled nets and its taps held at ground: a dead core."""
    ports = " ".join(design.block.ports)
    lines = [f".subckt {design.top} {ports}"]
    lines += [f"R{net} {net} VSS 1meg" for net in benches.PROBES]
    lines += [f"R{tap['name']} {tap['name']} VSS 1meg" for tap in design.taps]
    lines.append(f".ends {design.top}")
    return "\n".join(lines) + "\n"


def test_void_settle_fails(design, tmp_path):
    cell = tmp_path / "cells.spice"
    cell.write_text(stand_in(design))
    refused(command(DESIGN, environment(tmp_path, CONDITIONS["tt_27"], netlist=cell)), "void: running state dead")
