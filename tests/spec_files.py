"""Spec files made from the general configuration with some keys changed, for the reader and sizing tests."""

import copy
import json
import re
import tomllib
from pathlib import Path

import pytest

from kongmbias import cli
from kongmbias.spec import SpecError

GENERAL = Path(__file__).resolve().parent.parent / "designs" / "general.toml"
REMOVE = object()


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def toml_text(data):
    lines = []
    for key, value in data.items():
        if not isinstance(value, dict) and not is_table_array(value):
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in data.items():
        if isinstance(value, dict):
            lines.append(f"\n[{key}]")
            lines.extend(f"{name} = {toml_value(item)}" for name, item in value.items())
        elif is_table_array(value):
            for entry in value:
                lines.append(f"\n[[{key}]]")
                lines.extend(f"{name} = {toml_value(item)}" for name, item in entry.items())
    return "\n".join(lines) + "\n"


def edited(data, key, value):
    data = copy.deepcopy(data)
    parts = key.split(".")
    table = data
    for part in parts[:-1]:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", part)
        table = table[match[1]][int(match[2])] if match else table[part]
    last = re.fullmatch(r"(\w+)\[(\d+)\]", parts[-1])
    if last:
        table, name = table[last[1]], int(last[2])
    else:
        name = parts[-1]
    if value is REMOVE:
        del table[name]
    else:
        table[name] = value
    return data


def general():
    with open(GENERAL, "rb") as handle:
        return tomllib.load(handle)


def writer(folder):
    """A function that writes the general spec file with (key, value) edits into folder and returns its path."""
    def write(*edits):
        data = general()
        for key, value in edits:
            data = edited(data, key, value)
        path = Path(folder) / "x.toml"
        path.write_text(toml_text(data))
        return path
    return write


def refused_in_one_line(step, path, key, reason, tmp_path, capsys):
    """step(path) raises one SpecError line naming the file, the key and the reason. The check and size commands
    print that line alone, and size writes nothing and reads no table."""
    with pytest.raises(SpecError) as caught:
        step(path)
    line = str(caught.value)
    assert "\n" not in line
    assert line.startswith(f"{path}: key '{key}': " if key else f"{path}: ")
    assert reason in line

    assert cli.main(["check", str(path)]) == 1
    assert capsys.readouterr() == ("", line + "\n")

    output = tmp_path / "build"
    output.mkdir()
    command = ["size", str(path), "--tables", str(tmp_path / "no_tables"), "--jobs", "1",
               "-o", str(output / "views" / "design.json")]
    assert cli.main(command) == 1
    assert capsys.readouterr() == ("", line + "\n")
    assert list(output.iterdir()) == []
