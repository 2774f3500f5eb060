import os
import stat

import pytest

from klorx import deck
from klorx.deck import (CLOCK_RAMP, MAX_STEP, UI, Setup, SimulationError, step_ladder_distance, supplies,
                        transient)
from klorx.txsource import RAMP


# STEP LADDER
def test_ladder_hits_the_transmitter_ramp_at_2ps():
    # 0.2 + 0.4 + 0.8 + 1.6 ps, then eleven 2 ps steps, end exactly on a 25 ps ramp
    assert step_ladder_distance(25e-12, 2e-12) == pytest.approx(0, abs=1e-9)
    assert step_ladder_distance(75e-12, 2e-12) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("max_step", [1e-12, 1.5e-12, 2.5e-12])
def test_ladder_misses_the_ramp_at_other_steps(max_step):
    assert step_ladder_distance(25e-12, max_step) > 0.1


def test_ladder_distance_known_values():
    assert step_ladder_distance(25e-12, 2.5e-12) == pytest.approx(0.5)
    assert step_ladder_distance(20e-12, 2e-12) == pytest.approx(0.5)
    assert step_ladder_distance(18e-12, 2e-12) == pytest.approx(0.5)
    assert step_ladder_distance(18.5e-12, 2e-12) == pytest.approx(0.25)
    # a corner inside the first four steps is never met by whole steps
    assert step_ladder_distance(2e-12, 2e-12) == 0.5


@pytest.mark.parametrize("interval, max_step", [(0.0, 2e-12), (25e-12, 0.0), (-25e-12, 2e-12)])
def test_ladder_rejects_bad_input(interval, max_step):
    with pytest.raises(ValueError):
        step_ladder_distance(interval, max_step)


@pytest.mark.parametrize("interval", [RAMP, UI - RAMP, UI, CLOCK_RAMP, UI / 2 - CLOCK_RAMP, UI / 2])
def test_largest_step_clear_of_source_corners(interval):
    assert step_ladder_distance(interval, MAX_STEP) > 0.2


# DECK TEXT
def test_transient_lines():
    text = transient(3e-9, "out.dat", ["v(a,b)", "i(vvcc)"])
    lines = text.splitlines()
    assert lines[0] == ".options klu"
    assert lines[1] == ".save v(a) v(b) i(vvcc)"
    assert lines[2] == ".control"
    assert lines[3] == f"tran {deck.STEP} 3e-09 0 {MAX_STEP} uic"
    assert lines[4] == "wrdata out.dat v(a,b) i(vvcc)"
    assert lines[-1] == ".endc"


def test_saved_vectors_once_each():
    probes = ["v(xdut.ctp,xdut.ctn)", "v(xdut.ctp)", "i(vvcc)", "v(m0p,m0n)"]
    assert deck.saved_vectors(probes) == ["v(xdut.ctp)", "v(xdut.ctn)", "i(vvcc)", "v(m0p)", "v(m0n)"]


@pytest.mark.parametrize("probe", ["real(h)", "v(a,b,c)", "i(va,vb)", "v()", "x(a)"])
def test_saved_vectors_refuse_expressions(probe):
    with pytest.raises(ValueError):
        deck.saved_vectors([probe])


class Corner:
    vcc = 2.375
    vdd = 1.14


def test_supplies_ramp_to_the_corner():
    text = supplies(Corner(), separate_vdd4=False)
    assert f"vvcc vcc 0 pwl(0 0 {deck.POWER_UP} 2.375)" in text
    assert f"vvdd vdd 0 pwl(0 0 {deck.POWER_UP} 1.14)" in text
    assert "vvdd4" not in text
    assert f"iiref bench iref pwl(0 0 {deck.POWER_UP} {deck.IREF})" in text
    assert "vvdd4 vdd4 0" in supplies(Corner())


def test_start_in_order():
    assert deck.POWER_UP < deck.READY


def test_start_times_off_the_step_ladder():
    from klorx import blocks_decks, lane

    times = [deck.POWER_UP, lane.CLOCK_START, blocks_decks.CLOCK_START, deck.READY, blocks_decks.START]
    assert times == sorted(times)
    for time in times[1:]:
        assert deck.on_grid(time) == pytest.approx(time, rel=0, abs=1e-18)
    deck.check_corners([0.0, deck.POWER_UP, deck.READY, deck.READY + 20e-12, blocks_decks.START])


# RUNNING NGSPICE
def fake_ngspice(folder, log, status):
    """An ngspice stand-in on PATH that prints a log and exits with status."""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{log}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.fixture
def setup(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias iref vbn vcc vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    return Setup(tmp_path / "run", header, netlist, 2.5, 1.2, "typ")


def run_with(setup, tmp_path, monkeypatch, log, status=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(tools, log, status) + os.pathsep + os.environ["PATH"])
    return setup.run("probe", setup.deck("probe", "r1 a 0 1k"))


def test_run_returns_log_and_cpu(setup, tmp_path, monkeypatch):
    log = run_with(setup, tmp_path, monkeypatch, "No. of Data Rows : 420")
    assert "Data Rows" in log
    assert (setup.run_dir / "probe.sp").read_text().startswith("* probe\n.include ")
    assert setup.cpu_seconds["probe"] >= 0


@pytest.mark.parametrize("log, status", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.5625e-08, timestep = 2.5e-24\n"
     "tran simulation(s) aborted", 0),
    ("tran simulation(s) aborted\nNo. of Data Rows : 5", 0),
    ("Error: no such vector ctp", 0),
    ("No. of Data Rows : 420", 1),
])
def test_run_fails_on_ngspice_failure(setup, tmp_path, monkeypatch, log, status):
    with pytest.raises(SimulationError):
        run_with(setup, tmp_path, monkeypatch, log, status)


def test_run_without_ngspice(setup, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(OSError):
        setup.run("probe", setup.deck("probe", "r1 a 0 1k"))


def test_transient_method():
    assert transient(3e-9, "out.dat", ["v(a)"], method="gear").splitlines()[0] == ".options klu method=gear"
