import pytest

from kongmbias import ngspice
from kongmbias.ngspice import SimulationError

DIVIDER = """* divider
V1 a 0 2
R1 a b 1k
R2 b 0 3k
.control
op
let half = v(b)
echo "tap_v = $&half"
echo "tap_v = 0.5"
@more@
.endc
.end
"""


def deck(more=""):
    return DIVIDER.replace("@more@", more)


def test_figures_are_read_in_order(tmp_path):
    assert ngspice.run(deck(), tmp_path, expected=["tap_v"]) == {"tap_v": [1.5, 0.5]}


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="printed no other_v"):
        ngspice.run(deck(), tmp_path, expected=["tap_v", "other_v"])


def test_garbled_figure_is_not_read(tmp_path):
    found = ngspice.run(deck('echo "other_v = 1.2.3"'), tmp_path)
    assert "other_v" not in found


def test_error_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such vector|Error"):
        ngspice.run(deck("let x = v(nowhere)"), tmp_path)


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited 3"):
        ngspice.run(deck("quit 3"), tmp_path)


def test_tolerated_measure_passes_and_others_do_not(tmp_path):
    failing = "tran 1n 10n\nmeas tran never when v(b)=5 rise=1"
    ngspice.run(deck(failing), tmp_path, tolerated=["never"])
    with pytest.raises(SimulationError):
        ngspice.run(deck(failing), tmp_path, tolerated=["other"])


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
