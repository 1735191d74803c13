"""Writes the folders of the mc report's tests in the form that signoff sim leaves them. Run it again after changing
a case."""

import shutil
from pathlib import Path

HERE = Path(__file__).parent
CONDITION = "tt, 1.8 V, 27 C"

# NBIAS0, NBIAS1, PBIAS0 and PBIAS1 itap_norm_ua in uA, then ntap_ratio and ptap_ratio, one row per sample
HAND = [
    "11 10 8 10 1.1 0.8",
    "10 10 10 10 1 1",
    "9 10 12 10 0.9 1.2",
]
GOOD = "9.5 9.9 9.1 9.7 0.959596 0.938144"
# the form of signoff's table of the judged rows; the figures are made up for the tests
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference current under mismatch | at least 7, at most 13 | 8 | uA | tt sample 1 | 8 | 12 | met |
"""


def log(row):
    values = row.split()
    lines = [f"Circuit: * run at {CONDITION.lower()}", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines += [f"itap_norm_ua = {value}" for value in values[:4]]
    lines += [f"ntap_ratio = {values[4]}", f"ptap_ratio = {values[5]}", "",
              "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def deck(seed):
    return f"* run at {CONDITION}\n.option seed={seed} \n.temp 27\n.param vdd=1.8\n"


def write(name, rows, logs=None, decks=None, numbers=None, table=TABLE):
    """One case folder; logs and decks replace the text of some samples, by sample number, None leaving it out."""
    shutil.rmtree(HERE / name, ignore_errors=True)
    folder = HERE / name / "spec"
    folder.mkdir(parents=True)
    if table is not None:
        (folder / "table.md").write_text(table)
    for number, row in zip(numbers or range(1, len(rows) + 1), rows):
        sample = folder / "mc" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        texts = {"run.sp": (decks or {}).get(number, deck(number)), "run.log": (logs or {}).get(number, log(row))}
        for file, text in texts.items():
            if text is not None:
                (sample / file).write_text(text)


def main():
    write("hand", HAND)

    # unreadable samples, each spoiled in its second sample
    good = log(GOOD)
    write("no_log", [GOOD, GOOD], logs={2: None})
    write("no_figure", [GOOD, GOOD], logs={2: good.replace("ptap_ratio = 0.938144\n", "")})
    write("extra_figure", [GOOD, GOOD], logs={2: good.replace("itap_norm_ua = 9.1\n", "itap_norm_ua = 9.1\n" * 2)})
    write("garbled", [GOOD, GOOD], logs={2: good.replace("itap_norm_ua = 9.1\n", "itap_norm_ua = 9.1q\n")})
    write("infinite", [GOOD, GOOD], logs={2: good.replace("itap_norm_ua = 9.1\n", "itap_norm_ua = 1e999\n")})
    write("no_seed", [GOOD, GOOD], decks={2: f"* run at {CONDITION}\n.temp 27\n"})
    write("gap", [GOOD, GOOD], numbers=[1, 3])
    write("no_table", [GOOD, GOOD], table=None)

    # limits files that give no band
    (HERE / "garbled_limits.toml").write_text('[[spec]]\nname = "iref_mismatch"\nfigure = mc.itap_norm_ua\n')
    (HERE / "no_band.toml").write_text('[[spec]]\nname = "iref_mismatch"\nfigure = "mc.itap_norm_ua"\nmin = 7\n')
    write("empty_table", [GOOD, GOOD], table="\n")


if __name__ == "__main__":
    main()
