from pathlib import Path

import pytest

from bench.corner import corner_lines
from klorx.deck import ROOT, SimulationError, Setup
from klorx.term_replica import binary_search, flip_code, parse_search

CASES = Path(__file__).parent / "cases"
TYPICAL_LOG = (CASES / "term_flip_typ.log").read_text()


# SEARCH
# TERM_CMP is high below the flip, where the replica is above its target.
@pytest.mark.parametrize("flip", [13, 7, 24, 1, 0, 31])
def test_search_keeps_first_code_below_target(flip):
    assert binary_search(lambda code: code < flip) == flip


def test_search_tries_codes_in_order():
    tried = []
    binary_search(lambda code: tried.append(code) or code < 13)
    assert tried == [16, 8, 12, 14, 13, 12]


def test_search_fails_when_always_high():
    with pytest.raises(SimulationError):
        binary_search(lambda code: True)


def test_search_fails_with_inverted_comparator():
    with pytest.raises(SimulationError):
        binary_search(lambda code: code >= 13)


# LOG
def test_parse_typical_log():
    assert parse_search(TYPICAL_LOG) == 12


def replace(text, old, new):
    assert old in text
    return text.replace(old, new)


def swap(text, first, second):
    assert first in text and second in text
    return text.replace(first, "@").replace(second, first).replace("@", second)


@pytest.mark.parametrize("text", [
    "",
    replace(TYPICAL_LOG, "flip_code = 12\n", ""),
    replace(TYPICAL_LOG, "term_cmp_step 11 1\n", ""),
    replace(TYPICAL_LOG, "term_cmp_check 11 1\n", ""),
    replace(TYPICAL_LOG, "term_cmp_step 12 0", "term_cmp_step 12 x"),
    replace(TYPICAL_LOG, "term_cmp_step 8 1", "term_cmp_step 8"),
    replace(TYPICAL_LOG, "flip_code = 12", "flip_code = 11"),
    replace(TYPICAL_LOG, "flip_code = 12", "flip_code = nan"),
    replace(TYPICAL_LOG, "term_cmp_step 10 1", "term_cmp_step 10 0"),
    replace(TYPICAL_LOG, "term_cmp_check 11 1", "term_cmp_check 12 1"),
    swap(TYPICAL_LOG, "term_cmp_step 16 0", "term_cmp_step 8 1"),
    TYPICAL_LOG + "flip_code = 12\n",
], ids=["empty", "no result", "step missing", "check missing", "garbled decision", "short step",
        "wrong result", "result not a number", "decision against result", "check at wrong code",
        "steps swapped", "two results"])
def test_parse_rejects_bad_logs(text):
    with pytest.raises(SimulationError):
        parse_search(text)


# CIRCUIT
def test_flip_code_on_the_circuit_at_typical(tmp_path):
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    assert any(path.stem == "term_rep" for path in cells), "run make netlist first"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in cells))
    header = tmp_path / "corner.spice"
    header.write_text(corner_lines("typ"))
    setup = Setup(tmp_path / "run", header, netlist, 2.5, 1.2, "typ")
    # TERM_CMP falls between codes 13 and 14 in bench/fe_term_trim.sp at typ
    assert flip_code(setup) == 14
