"""Command-bench runner."""

import pytest

from altasar import ngspice

RC = """rc step
v1 in 0 pulse(0 1 1n 1p 1p 1u 2u)
r1 in out 1k
c1 out 0 1p
.tran 1p 10n
.meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.632121 rise=1
.end
"""


def test_known_time_constant(tmp_path):
    found = ngspice.run(RC, tmp_path, "rc")
    assert found["tau"] == pytest.approx(1e-9, rel=0.02)


def test_failed_measure_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="tau"):
        ngspice.run(RC.replace("val=0.632121", "val=1.5"), tmp_path, "rc")


def test_bad_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC.replace("c1 out 0 1p", "x1 out 0 nosuchcell"), tmp_path, "rc")


def test_values_reads_figures_and_refuses_errors():
    assert ngspice.values("gain = 4.25\nnoise = 2e-4 from 1 to 2\n") == {"gain": 4.25, "noise": 2e-4}
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("gain = 4.25\nError: no such vector v(x)\n")


def test_includes_need_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        ngspice.signoff_includes()
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("* h\n")
    cells.write_text("* c\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert ngspice.signoff_includes().count(".include") == 2


def test_exit_names_its_cause(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="nosuchcell"):
        ngspice.run(RC.replace("c1 out 0 1p", "x1 out 0 nosuchcell"), tmp_path, "rc")


PIPE_RC = """rc step in a pipe
v1 in 0 pulse(0 1 1n 1p 1p 1u 2u)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_pipe_keeps_the_circuit_and_its_changes(tmp_path):
    print("RC of 1 ns, then of 2 ns after the resistor doubles")
    pipe = ngspice.Pipe(PIPE_RC, tmp_path, "rc")
    measure = "trig v(in) val=0.5 rise=1 targ v(out) val=0.632121 rise=1"
    pipe.command("tran 1p 10n")
    assert pipe.measure("tran", "tau", measure) == pytest.approx(1e-9, rel=0.02)
    pipe.command("alter r1 2k")
    pipe.command("tran 1p 10n")
    assert pipe.measure("tran", "tau", measure) == pytest.approx(2e-9, rel=0.02)
    pipe.close()
    assert "tau" in (tmp_path / "rc.log").read_text()


def test_pipe_refuses_errors(tmp_path):
    print("pipe with a failed measure, then a missing vector")
    pipe = ngspice.Pipe(PIPE_RC, tmp_path, "rc")
    pipe.command("tran 1p 10n")
    with pytest.raises(ngspice.SimulationError, match="tau"):
        pipe.measure("tran", "tau", "trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1")
    with pytest.raises(ngspice.SimulationError):
        pipe.measure("tran", "level", "find v(nosuch) at=5n")
    pipe.close()


def test_pipe_on_a_bad_deck_fails(tmp_path):
    print("pipe on a deck with an unknown subcircuit")
    with pytest.raises(ngspice.SimulationError):
        ngspice.Pipe(PIPE_RC.replace("c1 out 0 1p", "x1 out 0 nosuchcell"), tmp_path, "rc")


def test_pipe_that_ended_fails(tmp_path):
    print("command after the pipe quit")
    pipe = ngspice.Pipe(PIPE_RC, tmp_path, "rc")
    pipe.close()
    with pytest.raises(ngspice.SimulationError):
        pipe.command("tran 1p 10n")
