import pytest

from kongmbias import ngspice
from kongmbias.ngspice import SimulationError

DIVIDER = """* divider
V1 a 0 dc 2 pulse(0 2 1n 1n 1n 20n 40n)
R1 a b 1k
R2 b 0 3k
C1 b 0 1p
.control
op
let half = v(b)
echo "tap_v = $&half"
echo "tap_v = 0.5"
@more@
.endc
.end
"""
TRANSIENT = "tran 1n 10n\n"


def deck(more=""):
    return DIVIDER.replace("@more@", more)


def test_figures_are_read_in_order(tmp_path):
    assert ngspice.run(deck(), tmp_path, expected=["tap_v"]) == {"tap_v": [1.5, 0.5]}


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="printed no other_v"):
        ngspice.run(deck(), tmp_path, expected=["tap_v", "other_v"])


@pytest.mark.parametrize("value", ["nan", "inf", "", "1.2.3", "1e999", "1.5 volts"])
def test_unreadable_figure_fails(tmp_path, value):
    with pytest.raises(SimulationError, match=r"deck\.sp.*other_v ="):
        ngspice.run(deck(f'echo "other_v = {value}"'), tmp_path)


def test_garbled_figure_is_not_read(tmp_path):
    with pytest.raises(SimulationError, match="1.2.3"):
        ngspice.run(deck('echo "other_v = 1.2.3"'), tmp_path)


def test_measure_annotations_are_passed_over(tmp_path):
    measures = ["meas tran settled avg v(b) from=8n to=10n",
                "meas tran rising trig v(a) val=1 rise=1 targ v(b) val=1 rise=1"]
    found = ngspice.run(deck(TRANSIENT + "\n".join(measures)), tmp_path)
    assert found["settled"] == [pytest.approx(1.5, rel=1e-3)]
    assert found["rising"] == [pytest.approx(0.886e-9, rel=0.05)]
    assert "from=" in (tmp_path / "deck.out").read_text()


@pytest.mark.parametrize("line, read", [
    ("av = 5.000000e-01 from= 0.000000e+00 to= 1.001000e-06", ("av", 0.5)),
    ("tr = 8e-07 targ= 9e-07 trig= 1e-07", ("tr", 8e-07)),
    ("peak = 1.000000e+00 at=  5.000000e-06", ("peak", 1.0)),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", None),
])
def test_figure_lines(line, read):
    assert ngspice.figure(line) == read


@pytest.mark.parametrize("line", ["x = 0.0 from=  nan to= 5e-06", "x = 1 to=", "x = 1 later", "x = 1 to= 2 and"])
def test_bad_annotation_is_not_read(line):
    with pytest.raises(ValueError):
        ngspice.figure(line)


def test_error_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such vector|Error"):
        ngspice.run(deck("let x = v(nowhere)"), tmp_path)


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited 3"):
        ngspice.run(deck("quit 3"), tmp_path)


def test_void_run_names_its_reason(tmp_path):
    with pytest.raises(SimulationError, match="exited 1 on .*deck.sp: void: running state dead at TAP0"):
        ngspice.run(deck('echo "void: running state dead at TAP0"\nquit 1'), tmp_path)


@pytest.mark.parametrize("measure", ["when v(b)=5 rise=1", "find v(b) at=20n", "find v(a) when v(b)=5",
                                     "trig v(b) val=5 rise=1 targ v(b) val=1 rise=1",
                                     "trig v(b) val=0.5 rise=1 targ v(b) val=5 rise=1"])
def test_failed_measure_passes_only_when_listed(tmp_path, measure):
    failing = TRANSIENT + f"meas tran never {measure}"
    assert "tap_v" in ngspice.run(deck(failing), tmp_path / "listed", tolerated=["never"])
    with pytest.raises(SimulationError, match="never"):
        ngspice.run(deck(failing), tmp_path / "other", tolerated=["other"])


@pytest.mark.parametrize("measure", ["find v(nowhere) at=5n", "deriv v(b) at=5n", "param='2*3'"])
def test_other_error_of_a_listed_measure_fails(tmp_path, measure):
    with pytest.raises(SimulationError):
        ngspice.run(deck(TRANSIENT + f"meas tran never {measure}"), tmp_path, tolerated=["never"])


def test_error_line_naming_a_listed_measure_fails(tmp_path):
    with pytest.raises(SimulationError, match="never"):
        ngspice.run(deck('echo "Error: never settles"'), tmp_path, tolerated=["never"])


def test_broken_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.run(deck().replace("R2 b 0 3k", "R2 b 0"), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.run(deck(), tmp_path)


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.run(deck().replace("R2 b 0 3k", "X2 b 0 nosuch"), tmp_path)


def test_bench_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="nowhere.spice does not exist"):
        ngspice.bench(deck(), [tmp_path / "nowhere.spice"], tmp_path, "tt", 1.8, 27)
