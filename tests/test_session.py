# ------------------------------------------------------------------------------
# test_session.py    ngspice session in pipe mode
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from baoread import run  # noqa: E402

DIVIDER = "\n".join(["divider", "vin in 0 dc 1", "r1 in out 1k", "r2 out 0 3k", ".end", ""])


def value(printed, name):
    return float(printed.split(f"{name} = ")[1].split()[0])


def test_an_altered_source_reaches_the_next_analysis(tmp_path):
    session = run.Session("divider", DIVIDER, tmp_path)
    assert value(session.send(["op", "print v(out)"]), "v(out)") == pytest.approx(0.75)
    assert value(session.send(["alter vin dc = 2", "op", "print v(out)"]), "v(out)") == pytest.approx(1.5)
    assert session.close() >= 0
    assert "print v(out)" in (tmp_path / "divider.log").read_text()


def test_an_error_of_ngspice_fails(tmp_path):
    session = run.Session("divider", DIVIDER, tmp_path)
    with pytest.raises(run.SimulationError, match="no such vector"):
        session.send(["op", "wrdata missing.txt v(nowhere)"])
    session.kill()


def test_a_session_that_has_ended_fails(tmp_path):
    session = run.Session("divider", DIVIDER, tmp_path)
    session.process.kill()
    session.process.wait()
    with pytest.raises(run.SimulationError):
        session.send(["op"])
    session.kill()


def test_probe_names_follow_an_extracted_column(tmp_path):
    session = run.Session("divider", DIVIDER, tmp_path, flatten=True)
    session.send(["echo v(xdut.xcolumn3.xsense.outp)"])
    session.close()
    assert "xdut.xcolumn3.xsense_outp" in (tmp_path / "divider.log").read_text()
