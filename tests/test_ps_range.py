import pathlib
import re
import shutil
import subprocess

import pytest

from klorx.blocks_decks import PS_STAGES

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "ps_range.sp"
CHAIN = ROOT / "spice" / "ps.spice"
CONTROLS = [-0.35, -0.25, -0.15, -0.05, 0.0, 0.05, 0.15, 0.25, 0.35, 0.0]


def figures(tmp_path, delays, *, with_delays=True):
    """Runs the deck's range and trip section on given delays and returns its figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = DECK.read_text()
    section = text[text.index("* RANGE ABOUT THE CENTRE"):text.index(".endc")]

    lines = ["ps_range figures on fixed delays", "r1 a 0 1", ".control", "let volts = vector(10)"]
    if with_delays:
        lines.append("let delays = vector(10)")
    for index, (control, delay) in enumerate(zip(CONTROLS, delays)):
        lines.append(f"let volts[{index}] = {control}")
        if with_delays:
            lines.append(f"let delays[{index}] = {delay}")
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join(lines) + "\n" + section + ".endc\n.end\n")

    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^([a-z_]+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# LINEAR CURVE
def test_linear_curve_is_centred(tmp_path):
    delays = [200 + 300 * control for control in CONTROLS[:9]] + [260]
    result = figures(tmp_path, delays)
    assert result["centre_offset_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["above_centre_ui"] == pytest.approx(1.05, abs=1e-6)
    assert result["below_centre_ui"] == pytest.approx(1.05, abs=1e-6)
    assert result["trip_late_v"] == pytest.approx(0.2, abs=1e-6)
    assert result["trip_early_v"] == pytest.approx(-0.2, abs=1e-6)
    assert result["kphi_late_ui_per_v"] == pytest.approx(3.0, abs=1e-6)
    assert result["kphi_early_ui_per_v"] == pytest.approx(3.0, abs=1e-6)


# OFF-CENTRE CURVES
def test_flat_top_misses_the_late_trip(tmp_path):
    result = figures(tmp_path, [95, 108, 130, 163, 179, 190, 204, 212, 218, 250])
    assert result["centre_offset_ps"] == pytest.approx(22.5, abs=1e-6)
    assert result["above_centre_ui"] == pytest.approx(0.39, abs=1e-6)
    assert "trip_late_v" not in result
    assert "kphi_late_ui_per_v" not in result
    assert result["trip_early_v"] == pytest.approx(-0.2, abs=1e-6)
    assert result["kphi_early_ui_per_v"] == pytest.approx(2.2, abs=1e-6)


def test_flat_bottom_misses_the_early_trip(tmp_path):
    result = figures(tmp_path, [95, 101, 109, 121, 140, 173, 195, 217, 230, 250])
    assert result["centre_offset_ps"] == pytest.approx(-22.5, abs=1e-6)
    assert result["below_centre_ui"] == pytest.approx(0.45, abs=1e-6)
    assert "trip_early_v" not in result
    assert result["trip_late_v"] == pytest.approx(0.15 + 0.1 * 5 / 22, abs=1e-6)
    assert result["kphi_late_ui_per_v"] == pytest.approx(2.2, abs=1e-6)


# MISSING INPUT
def test_missing_delays_give_no_figures(tmp_path):
    result = figures(tmp_path, [0] * 10, with_delays=False)
    assert not {"centre_offset_ps", "trip_late_v", "trip_early_v"} & set(result)


# CELL COUNT
def chain_nodes():
    """Inner nodes of spice/ps.spice in order, checked to run from inp/inn to outp/outn."""
    cells = [line.split() for line in CHAIN.read_text().splitlines() if line.split()[-1:] == ["ps_cell"]]
    node = ("inp", "inn")
    inner = []
    for words in cells:
        assert tuple(words[1:3]) == node, f"{words[0]} does not follow the cell before"
        node = tuple(words[3:5])
        inner.append(node)
    assert node == ("outp", "outn")
    return inner[:-1]


def test_bench_follows_every_cell():
    inner = chain_nodes()
    text = DECK.read_text()
    probes = re.findall(r"^let x(\d+) = v\(xps\.(\w+)\) - v\(xps\.(\w+)\)$", text, re.M)
    assert [(p, n) for _, p, n in probes] == inner
    steps = re.findall(r"meas tran t(\d+) when (\S+)=0 rise=1 from=\$&t(in|\d+)", text)
    assert [int(k) for k, _, _ in steps] == list(range(1, len(inner) + 2))
    assert [signal for _, signal, _ in steps] == [f"x{k}" for k in range(1, len(inner) + 1)] + ["v(dout)"]
    assert f"let delay = (t{len(inner) + 1} - tin) * 1e12" in text


def test_block_deck_probes_every_cell():
    assert PS_STAGES == ["ip,in"] + [f"xps.{p},xps.{n}" for p, n in chain_nodes()] + ["pp,pn"]


# STEERING PAIR BIAS
def steering(tmp_path, gates, drains, source_low, *, with_cells=True, emitters=(0.1, 0.1),
             cascode=((1.9, 1.5, 1.5), (1.9, 1.5, 1.5))):
    """Runs the deck's steering section on flat nodes: gates (ctlp, ctln), drains of x1 and x10.

    source_low is the lowest common source of both cells, or one value a cell, emitters the
    steering tails' emitters of x1 and x10, and cascode each cell's cascode base and lowest
    blend emitters (slow, fast).
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = DECK.read_text()
    section = text[text.index("* STEERING PAIR BIAS"):text.index("* RANGE ABOUT THE CENTRE")]
    lines = ["ps_range steering figures on fixed nodes",
             f"vgp ctlp 0 pwl(0 0 8n {gates[0]} 9n 0)", f"vgn ctln 0 pwl(0 0 10n {gates[1]} 11n 0)"]
    if with_cells:
        lows = source_low if isinstance(source_low, tuple) else (source_low, source_low)
        for name, (slow, fast), low, emitter, (base, slow_emitter, fast_emitter) in zip(
                ("cell1", "cell10"), drains, lows, emitters, cascode):
            lines += [f".subckt {name}", f"vslowd slow_d 0 pwl(0 0 7n {slow} 7.5n 0)",
                      f"vfastd fast_d 0 pwl(0 0 12n {fast} 12.5n 0)", f"vsteer steer_t 0 pwl(0 1 9n {low} 10n 1)",
                      f"vsteere steer_te 0 dc {emitter}", f"vvcas vcas 0 dc {base}",
                      f"vslowe slow_e 0 pwl(0 2.5 8n {slow_emitter} 8.5n 2.5)",
                      f"vfaste fast_e 0 pwl(0 2.5 11n {fast_emitter} 11.5n 2.5)", ".ends"]
        lines += [".subckt chain", "x1 cell1", "x10 cell10", ".ends", "xps chain"]
    lines += [".control", "tran 10p 15n", section, ".endc", ".end"]
    deck = tmp_path / "steering.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(steer_[a-z_]+|tail_vce_ps_cell_v|cascode_vbc_max_v) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("gates, drains, vgb, vdb", [
    ((1.7, 1.5), ((1.6, 1.4), (1.3, 1.2)), 1.7, 1.6),
    ((1.5, 1.7), ((1.2, 1.3), (1.4, 1.8)), 1.7, 1.8),
    ((1.4, 1.6), ((1.3, 1.75), (1.2, 1.1)), 1.6, 1.75),
])
def test_steering_takes_the_highest_gate_and_drain(tmp_path, gates, drains, vgb, vdb):
    result = steering(tmp_path, gates, drains, 0.25)
    assert result["steer_vgb_max_v"] == pytest.approx(vgb, abs=1e-3)
    assert result["steer_vdb_max_v"] == pytest.approx(vdb, abs=1e-3)
    assert result["steer_source_min_v"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("lows, emitters, vce", [
    ((0.25, 0.45), (0.1, 0.12), 0.15),
    ((0.45, 0.25), (0.12, 0.1), 0.15),
    ((0.4, 0.4), (0.05, 0.2), 0.2),
])
def test_steering_takes_the_lowest_tail_vce(tmp_path, lows, emitters, vce):
    result = steering(tmp_path, (1.7, 1.5), ((1.6, 1.4), (1.3, 1.2)), lows, emitters=emitters)
    assert result["tail_vce_ps_cell_v"] == pytest.approx(vce, abs=1e-3)


# base above the lowest blend emitter, in the first or the last cell, on the slow or the fast side
@pytest.mark.parametrize("cascode, vbc", [
    (((1.9, 1.3, 1.5), (1.9, 1.5, 1.5)), 0.6),
    (((1.9, 1.5, 1.5), (1.9, 1.5, 1.3)), 0.6),
    (((1.9, 1.5, 1.45), (2.1, 1.6, 1.7)), 0.5),
    (((2.1, 1.6, 1.7), (1.9, 1.45, 1.5)), 0.5),
])
def test_steering_takes_the_highest_cascode_vbc(tmp_path, cascode, vbc):
    result = steering(tmp_path, (1.7, 1.5), ((1.6, 1.4), (1.3, 1.2)), 0.25, cascode=cascode)
    assert result["cascode_vbc_max_v"] == pytest.approx(vbc, abs=1e-3)


def test_steering_without_the_chain_gives_no_figures(tmp_path):
    result = steering(tmp_path, (1.7, 1.5), (), 0.25, with_cells=False)
    assert not {"steer_vdb_max_v", "steer_source_min_v", "tail_vce_ps_cell_v", "cascode_vbc_max_v"} & set(result)
