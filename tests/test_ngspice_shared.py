"""The shared-library session: lines that void a result, and analyses that start from no old vector."""

import pytest

from trim.ngspice_shared import FATAL, Session, SimulationError

DIVIDER = """divider
v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1n"""


@pytest.mark.parametrize("line", ["stderr Error: no such vector", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted", "Warning: singular matrix:  check node out",
                                  "stderr ngspice exited with status 1 simulation interrupted"])
def test_lines_that_void_a_result(line):
    assert FATAL.search(line)


@pytest.mark.parametrize("line", ["No. of Data Rows : 41", "Reference value :  1.00000e+03",
                                  "Note: Simulation executed from .control section"])
def test_ordinary_lines_pass(line):
    assert not FATAL.search(line)


def test_an_analysis_leaves_no_older_plot():
    session = Session()
    session.load(DIVIDER)
    session.command("op")
    assert session.vector("out")[0].real == pytest.approx(0.5)
    session.command("ac lin 3 1e3 1e5")
    # the operating point's plot is gone, so only the AC analysis's vectors can be read
    assert session.command("print all") is not None
    assert session.plot().startswith("ac")
    listing = "\n".join(session.command("setplot"))
    assert "op1" not in listing
    with pytest.raises(SimulationError):
        session.command("setplot op1")
