import pytest

from klorx import blocks_decks
from klorx.deck import SimulationError

RAW = """Title: * start-up
Date: Mon Dec 21 05:28:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vbn)\tvoltage
\t2\tv(xbias.xq1.t)\tvoltage
\t3\tv(n.xbias.xm1.nsg13_hv_pmos#di)\tvoltage
\t4\ti(vvcc)\tcurrent
Values:
 0\t5.0e-09
\t0.80
\t1.5
\t2.3
\t-1e-3
 1\t5.5e-09
\t0.91
\t1.7
\t2.4
\t-2e-3
"""


def test_last_point_reads_the_last_values():
    voltages = blocks_decks.last_point(RAW)
    assert voltages["v(vbn)"] == pytest.approx(0.91)
    assert voltages["v(xbias.xq1.t)"] == pytest.approx(1.7)
    assert "i(vvcc)" not in voltages


def test_nodesets_skip_internal_and_thermal_nodes():
    lines = blocks_decks.nodesets(blocks_decks.last_point(RAW))
    assert lines == ".nodeset v(vbn)=0.91\n"


def test_nodesets_keep_every_node_in_any_order():
    forward = blocks_decks.nodesets({"v(a)": 1.0, "v(b)": 2.0})
    backward = blocks_decks.nodesets({"v(b)": 2.0, "v(a)": 1.0})
    assert forward == backward == ".nodeset v(a)=1 v(b)=2\n"


def test_nodesets_of_nothing_fail():
    with pytest.raises(SimulationError):
        blocks_decks.nodesets({"v(xbias.xq1.t)": 1.0})


@pytest.mark.parametrize("garble", [
    lambda raw: raw.replace("Values:\n", ""),
    lambda raw: raw.replace("No. Variables: 5", "No. Variables: 6"),
    lambda raw: raw.replace("\t0.91", "\tnan"),
    lambda raw: raw.replace("\t0.91", "\tlow"),
    lambda raw: raw[:raw.index(" 1\t5.5e-09")] + " 1\t5.5e-09\n\t0.91\n",
    lambda raw: "",
])
def test_garbled_rawfile_fails(garble):
    with pytest.raises(SimulationError):
        blocks_decks.last_point(garble(RAW))
