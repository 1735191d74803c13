"""The record file: what make record writes, what the benches read from it, and the records that they refuse."""

import copy
import re
import subprocess
from pathlib import Path

import pytest

from kongmbias import benches, cli, record
from tests.test_bench_figures import HELD, held, supplied
from tests.test_seeds import bench_design

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "general.record.toml"
SPEC = ROOT / "designs" / "general.toml"
GOOD = {"top": "gmbias_general", "commit": "abc1234", "corner": "tt", "temp_c": 27, "vdd_v": 1.8,
        "gmr": 1.30566, "i1_ua": 9.19254,
        "tap_ua": {"NBIAS0": 4.59, "NBIAS1": 4.6, "PBIAS0": 4.61, "PBIAS1": 4.605}}


def toml(data):
    lines = []
    for key, value in data.items():
        if isinstance(value, dict):
            continue
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {str(value).lower()}")
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]", *(f"{name} = {number}" for name, number in value.items())]
    return "\n".join(lines) + "\n"


def written(tmp_path, data):
    path = tmp_path / "general.record.toml"
    path.write_text(toml(data))
    return path


def changed(**entries):
    data = copy.deepcopy(GOOD)
    for key, value in entries.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    return data


def test_good_record_reads(tmp_path, general):
    found = record.read(written(tmp_path, GOOD), general)
    assert (found.gmr, found.i1_ua, found.tap_ua["PBIAS1"]) == (1.30566, 9.19254, 4.605)


def test_written_record_reads_back(tmp_path, general):
    found = record.read(written(tmp_path, GOOD), general)
    path = tmp_path / "again.toml"
    path.write_text(record.text(general, found))
    assert record.read(path, general) == found


def test_committed_record_belongs_to_the_committed_design(general):
    assert record.read(RECORD, general).top == general.top


BAD = [
    ("other_top", changed(top="gmbias_adc"), "key 'top'"),
    ("other_corner", changed(corner="ss"), "key 'corner'"),
    ("other_temperature", changed(temp_c=26), "key 'temp_c' must be 27"),
    ("other_supply", changed(vdd_v=1.62), "the design's supply is 1.8 V"),
    ("no_commit", changed(commit=None), "key 'commit'"),
    ("no_gmr", changed(gmr=None), "key 'gmr' must be a number above zero"),
    ("zero_gmr", changed(gmr=0), "key 'gmr' must be a number above zero"),
    ("negative_gmr", changed(gmr=-1.3), "key 'gmr' must be a number above zero"),
    ("text_gmr", changed(gmr="1.3"), "key 'gmr' must be a number above zero"),
    ("boolean_current", changed(i1_ua=True), "key 'i1_ua' must be a number above zero"),
    ("missing_tap", changed(tap_ua={"NBIAS0": 4.59, "NBIAS1": 4.6, "PBIAS0": 4.61}), "the design has"),
    ("extra_tap", changed(tap_ua={**GOOD["tap_ua"], "NBIAS2": 4.6}), "the design has"),
    ("negative_tap", changed(tap_ua={**GOOD["tap_ua"], "PBIAS0": -4.6}), "key 'PBIAS0'"),
]


@pytest.mark.parametrize("case, data, reason", BAD, ids=[row[0] for row in BAD])
def test_bad_record_is_refused(tmp_path, general, case, data, reason):
    with pytest.raises(record.RecordError, match=re.escape(reason)):
        record.read(written(tmp_path, data), general)


def test_missing_record_names_the_target(tmp_path, general):
    with pytest.raises(record.RecordError, match="make record-general writes it"):
        record.read(tmp_path / "none.toml", general)


def test_garbled_record_is_refused(tmp_path, general):
    path = tmp_path / "garbled.toml"
    path.write_text("top = gmbias_general\ngmr = = 1.3\n")
    with pytest.raises(record.RecordError, match="not valid TOML"):
        record.read(path, general)


# the benches command

@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_benches_command_refuses_a_bad_record_in_one_line(capsys, tmp_path, case):
    path = tmp_path / "record.toml"
    if case == "garbled":
        path.write_text("gmr = = 1\n")
    output = tmp_path / "out"
    design = ROOT / "views" / "general" / "design.json"
    assert cli.main(["benches", str(design), "--record", str(path), "-o", str(output)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.splitlines()) == 1
    assert captured.err.startswith(f"{path}: ")
    assert not output.exists()


def test_gmr_deck_holds_the_recorded_value(tmp_path, general):
    benches.write(general, tmp_path, 1.23456)
    assert "let gmr_dev_pct = 100 * (gmr / 1.23456 - 1)" in (tmp_path / "gmr.sp").read_text()


# measuring

def test_record_of_a_stand_in(tmp_path):
    """On a block whose taps carry 5 uA each and whose n1 nets are held, the record holds the dc currents and the
    gmr deck's figures."""
    design = bench_design()
    text = held(HELD, supplied({name: 0 for name in ("NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1")}, 1e6))
    cell = tmp_path / "stand_in.spice"
    cell.write_text(text)
    found = record.measure(design, cell, tmp_path / "runs", SPEC)
    assert found.tap_ua == pytest.approx({name: 5.0 for name in found.tap_ua}, abs=1e-4)
    gmr = (tmp_path / "runs" / "gmr" / "bench.out").read_text()
    assert f"gmr = {found.gmr:g}" in gmr and f"i1_ua = {found.i1_ua:g}" in gmr
    path = tmp_path / "record.toml"
    path.write_text(record.text(design, found))
    assert record.read(path, design) == found


def test_missing_netlist_fails_and_writes_nothing(capsys, tmp_path):
    output = tmp_path / "record.toml"
    design = ROOT / "views" / "general" / "design.json"
    code = record.main([str(design), "--spec", str(SPEC), "--extracted", str(tmp_path / "none.spice"), "--folder",
                        str(tmp_path / "runs"), "-o", str(output)])
    assert code == 1 and not output.exists()
    assert "does not exist" in capsys.readouterr().err


# the commit of the inputs

def git(folder, *arguments):
    done = subprocess.run(["git", "-c", "user.name=kon-gmbias tests", "-c", "user.email=tests@localhost", "-c",
                           "commit.gpgsign=false", *arguments], cwd=folder, capture_output=True, text=True, check=True)
    return done.stdout.strip()


@pytest.fixture
def repository(tmp_path):
    """A repository whose one commit holds the general spec file and ignores build/."""
    folder = tmp_path / "repository"
    (folder / "designs").mkdir(parents=True)
    (folder / "designs" / "general.toml").write_text(SPEC.read_text())
    (folder / ".gitignore").write_text("build/\n")
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "general spec")
    return folder


def test_committed_spec_gives_a_clean_name(repository, general):
    name = record.commit(repository / "designs" / "general.toml", general, root=repository)
    assert name == git(repository, "describe", "--always") and not name.endswith("-dirty")


@pytest.mark.parametrize("case", ["changed", "untracked", "ignored", "outside"])
def test_spec_not_as_committed_gives_a_dirty_name(repository, general, tmp_path, case):
    clean = git(repository, "describe", "--always")
    spec = {"changed": repository / "designs" / "general.toml",
            "untracked": repository / "designs" / "general_copy.toml",
            "ignored": repository / "build" / "general.toml",
            "outside": tmp_path / "general.toml"}[case]
    spec.parent.mkdir(parents=True, exist_ok=True)
    spec.write_text(SPEC.read_text() + ("# changed\n" if case == "changed" else ""))
    assert record.commit(spec, general, root=repository) == f"{clean}-dirty"


def test_project_spec_names_the_project_commit(general):
    assert record.commit(SPEC, general) == git(ROOT, "describe", "--always", "--dirty")


def test_project_spec_copied_outside_gives_a_dirty_name(general, tmp_path):
    spec = tmp_path / "general.toml"
    spec.write_text(SPEC.read_text())
    assert record.commit(spec, general).endswith("-dirty")


@pytest.mark.parametrize("case, text, reason", [
    ("missing", None, "cannot read the file"),
    ("garbled", 'name = "general"\ntop = = "gmbias_general"\n', "not valid TOML"),
    ("other configuration", SPEC.read_text().replace('name = "general"', 'name = "other"'),
     "key 'name' is 'other', the design"),
])
def test_record_refuses_a_bad_spec_in_one_line(capsys, tmp_path, case, text, reason):
    spec = tmp_path / "general.toml"
    if text is not None:
        spec.write_text(text)
    cell = tmp_path / "cell.spice"
    cell.write_text("* stand-in\n")
    output = tmp_path / "record.toml"
    code = record.main([str(ROOT / "views" / "general" / "design.json"), "--spec", str(spec), "--extracted", str(cell),
                        "--folder", str(tmp_path / "runs"), "-o", str(output)])
    captured = capsys.readouterr()
    assert code == 1 and not output.exists() and not (tmp_path / "runs").exists()
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith(f"record: {spec}: ") and reason in captured.err


@pytest.mark.parametrize("settle, status", [("0", 1), ("-2", 1), ("0.001", 0)])
def test_benches_command_takes_only_a_positive_settle(capsys, tmp_path, settle, status):
    output = tmp_path / "out"
    design = ROOT / "views" / "general" / "design.json"
    record_file = ROOT / "designs" / "general.record.toml"
    assert cli.main(["benches", str(design), "--record", str(record_file), "-o", str(output),
                     "--settle-us", settle]) == status
    if status:
        assert "--settle-us must be positive" in capsys.readouterr().err and not output.exists()
    else:
        assert "tran 50n 0.001u" in (output / "dc.sp").read_text()
