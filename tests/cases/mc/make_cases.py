"""Writes the folders of the mc report's tests in the form that signoff sim leaves them. Run it again after changing
a case."""

import shutil
from pathlib import Path

HERE = Path(__file__).parent
CONDITION = "tt, 1.8 V, 27 C"

# NBIAS0, NBIAS1, PBIAS0 and PBIAS1 itap_norm_ua in uA, then ntap_ratio and ptap_ratio, and I1 from the replica in
# uA, one row per sample
HAND = [
    "11 10 8 10 1.1 0.8 8.5",
    "10 10 10 10 1 1 10",
    "9 10 12 10 0.9 1.2 11.5",
]
GOOD = "9.5 9.9 9.1 9.7 0.959596 0.938144 9.2"

# signoff's table of the judged rows, which names each row by its about text in the limits file; the figures are
# made up for the tests
HEADER = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
"""


def table_row(*cells):
    return f"| {' | '.join(cells)} |\n"


IREF_MISMATCH = table_row("reference current delivered at each tap, divided by its ratio, under mismatch",
                          "at least 7, at most 13", "8", "uA", "tt sample 1", "8", "12", "met")
TAP_MISMATCH_N = table_row("tap-to-tap current sigma/mean, NBIAS0 against NBIAS1", "at most 0.015", "0.1", "",
                           "tt, sigma/mean of 3 samples", "0.1", "0.1", "missed (stretch)")
TAP_MISMATCH_P = table_row("tap-to-tap current sigma/mean, PBIAS0 against PBIAS1", "at most 0.015", "0.2", "",
                           "tt, sigma/mean of 3 samples", "0.2", "0.2", "missed (stretch)")
TABLE = HEADER + IREF_MISMATCH + TAP_MISMATCH_N + TAP_MISMATCH_P

# rows of the other benches, which a whole signoff run leaves beside the mc rows
GMR_SPREAD = table_row("gm*R of the reference NMOS against its tt, 27 C value", "at least -4.89, at most 4.89",
                       "-1.46", "%", "ff, -40 C", "-1.46", "0.36", "met")
IREF = table_row("reference current delivered at each tap, divided by its ratio, 10 uA +/-30 %",
                 "at least 7, at most 13", "7.74", "uA", "ff, -40 C", "7.74", "11.84", "met")
AREA = table_row("area", "at most 15000", "11359", "um2", "", "11359", "11359", "met")
FULL_TABLE = HEADER + GMR_SPREAD + IREF + IREF_MISMATCH + AREA + TAP_MISMATCH_N + TAP_MISMATCH_P


def log(row):
    values = row.split()
    lines = [f"Circuit: * run at {CONDITION.lower()}", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines += [f"itap_norm_ua = {value}" for value in values[:4]]
    lines += [f"ntap_ratio = {values[4]}", f"ptap_ratio = {values[5]}", f"i1_ua = {values[6]}", "",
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
    write("hand", HAND, table=FULL_TABLE)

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
    write("no_replica", [GOOD, GOOD], logs={2: good.replace("i1_ua = 9.2\n", "")})
    write("two_conditions", [GOOD, GOOD], decks={2: "* run at ss, 1.62 V, 27 C\n.option seed=2 \n.temp 27\n"})
    write("no_condition", [GOOD, GOOD], decks={1: "* run at tt\n.option seed=1 \n.temp 27\n",
                                               2: "* run at tt\n.option seed=2 \n.temp 27\n"})

    # limits files that give no band
    (HERE / "garbled_limits.toml").write_text('[[spec]]\nname = "iref_mismatch"\nfigure = mc.itap_norm_ua\n')
    (HERE / "no_band.toml").write_text('[[spec]]\nname = "iref_mismatch"\nfigure = "mc.itap_norm_ua"\nmin = 7\n'
                                       'about = "reference current under mismatch"\n')

    # limits files in which the mc rows cannot be found
    (HERE / "no_about.toml").write_text('[[spec]]\nname = "iref_mismatch"\nfigure = "mc.itap_norm_ua"\nmin = 7\n'
                                        'max = 13\n')
    (HERE / "no_mc_row.toml").write_text('[[spec]]\nname = "iref"\nfigure = "dc.iref_ua"\nmin = 7\nmax = 13\n'
                                         'about = "reference current"\n')
    (HERE / "spec_not_rows.toml").write_text('spec = "iref_mismatch"\n')

    # tables that do not show the mc bench's rows as the limits file names them
    write("empty_table", [GOOD, GOOD], table="\n")
    write("other_rows", [GOOD, GOOD], table=HEADER + GMR_SPREAD + IREF + AREA)
    write("lacking_row", [GOOD, GOOD], table=HEADER + GMR_SPREAD + IREF_MISMATCH + TAP_MISMATCH_P)
    write("repeated_row", [GOOD, GOOD], table=TABLE + TAP_MISMATCH_N)
    write("unparsed_row", [GOOD, GOOD], table=TABLE + "tap-to-tap current sigma/mean, cut short\n")

    # a spec file that cannot be read
    (HERE / "garbled_spec.toml").write_text('name = "general"\ntop = gmbias_general\n')


if __name__ == "__main__":
    main()
