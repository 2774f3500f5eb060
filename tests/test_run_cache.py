import json
import multiprocessing
import time
from pathlib import Path

import pytest

from klorx import run_cache


def counted(folder, value):
    """A run that leaves one file in folder each time it runs, and returns value."""
    def compute():
        (folder / f"ran-{time.monotonic_ns()}").write_text("")
        return value
    return compute


def runs(folder):
    return len(list(folder.glob("ran-*")))


def test_without_the_folder_every_call_runs(monkeypatch, tmp_path):
    monkeypatch.delenv("KLORX_RUN_CACHE", raising=False)
    for _ in range(2):
        result, cached = run_cache.shared("x", [("a", "1")], counted(tmp_path, {"v": 1}),
                                          run_cache.save_json, run_cache.load_json)
        assert (result, cached) == ({"v": 1}, False)
    assert runs(tmp_path) == 2


def test_same_inputs_run_once_and_others_run_again(monkeypatch, tmp_path):
    monkeypatch.setenv("KLORX_RUN_CACHE", str(tmp_path / "cache"))
    args = (run_cache.save_json, run_cache.load_json)
    assert run_cache.shared("x", [("a", "1")], counted(tmp_path, [1.5]), *args) == ([1.5], False)
    assert run_cache.shared("x", [("a", "1")], counted(tmp_path, [2.5]), *args) == ([1.5], True)
    assert run_cache.shared("x", [("a", "2")], counted(tmp_path, [3.5]), *args) == ([3.5], False)
    assert run_cache.shared("y", [("a", "1")], counted(tmp_path, [4.5]), *args) == ([4.5], False)
    assert runs(tmp_path) == 3


def test_a_failed_run_stores_nothing(monkeypatch, tmp_path):
    monkeypatch.setenv("KLORX_RUN_CACHE", str(tmp_path / "cache"))

    def fails():
        raise RuntimeError("deck stopped")

    with pytest.raises(RuntimeError):
        run_cache.shared("x", [("a", "1")], fails, run_cache.save_json, run_cache.load_json)
    result = run_cache.shared("x", [("a", "1")], counted(tmp_path, 7), run_cache.save_json, run_cache.load_json)
    assert result == (7, False)


def test_keys_do_not_collide_when_parts_move():
    assert run_cache.key("x", [("ab", "c")]) != run_cache.key("x", [("a", "bc")])
    assert run_cache.key("x", [("a", "b"), ("c", "d")]) != run_cache.key("x", [("a", "bcd")])
    assert run_cache.key("x", [("a", "b")]) != run_cache.key("y", [("a", "b")])


def test_comments_do_not_change_the_cells():
    first = "* The cells of bench lane\n.subckt a x y\nR1 x y 1k\n.ends\n"
    second = "* The cells of bench pd\n.subckt a x y\nR1 x y 1k\n.ends\n"
    changed = "* The cells of bench pd\n.subckt a x y\nR1 x y 2k\n.ends\n"
    assert run_cache.without_comments(first) == run_cache.without_comments(second)
    assert run_cache.without_comments(first) != run_cache.without_comments(changed)


def test_sources_cover_code_and_cells():
    names = [name for name, _ in run_cache.source_texts()]
    for expected in ("klorx/blocks_decks.py", "klorx/model_plant.py", "spice/klorx_lane.spice",
                     "channel/channel.spice"):
        assert expected in names
    assert not any(name.startswith(("rtl/", "tests/")) for name in names)
    logic = [name for name, _ in run_cache.source_texts(patterns=run_cache.LOGIC_SOURCES)]
    assert "tests/logic/bringup.py" in logic and "tests/logic/harness.py" in logic


def test_missing_sources_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_cache.source_texts(tmp_path)


def slow_writer(folder, index):
    def compute():
        (Path(folder) / f"ran-{index}").write_text("")
        time.sleep(0.5)
        return index
    return run_cache.shared("x", [("a", "1")], compute, run_cache.save_json, run_cache.load_json)


def test_a_second_bench_waits_for_the_first(monkeypatch, tmp_path):
    monkeypatch.setenv("KLORX_RUN_CACHE", str(tmp_path / "cache"))
    with multiprocessing.get_context("fork").Pool(2) as pool:
        results = pool.starmap(slow_writer, [(tmp_path, 1), (tmp_path, 2)])
    assert runs(tmp_path) == 1
    assert sorted(cached for _, cached in results) == [False, True]
    assert len({value for value, _ in results}) == 1
    assert json.loads(next((tmp_path / "cache").glob("x-*.json")).read_text()) == results[0][0]
