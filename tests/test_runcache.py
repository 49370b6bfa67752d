"""The run store that benches share: a run named by all that it reads."""

import pytest

from maupil import runcache


def fake(calls, table="5\n"):
    def launcher(deck, folder, name):
        calls.append((folder, name))
        (folder / "out.txt").write_text(table)
        return f"log of {name}\ntable out.txt stop 1 limit 2\n", 12.5, 0
    return launcher


def bench_folder(tmp_path, name, params="* params\n.param a=1\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "params.spice").write_text(params)
    (folder / "attempt.spice").write_text("* way 0\n")
    return folder


DECK = "* deck\n.include params.spice\n.include attempt.spice\n.end\n"


def test_second_bench_takes_the_first_run(tmp_path):
    calls, store = [], tmp_path / "store"
    first, second = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    log, cpu, code = runcache.launch(DECK, first, "spe_free", fake(calls, "1 2\n"), store)
    assert (cpu, code) == (12.5, 0)
    log2, cpu2, code2 = runcache.launch(DECK, second, "spe_free", fake(calls, "garbage\n"), store)
    assert len(calls) == 1
    assert (log2, cpu2, code2) == (log, 0.0, 0)
    assert (second / "out.txt").read_text() == "1 2\n"
    assert runcache.HITS[(str(second), "spe_free")][1] == 12.5


def test_a_changed_include_or_deck_runs_again(tmp_path):
    calls, store = [], tmp_path / "store"
    runcache.launch(DECK, bench_folder(tmp_path, "a"), "run", fake(calls), store)
    runcache.launch(DECK, bench_folder(tmp_path, "b", "* params\n.param a=2\n"), "run", fake(calls), store)
    runcache.launch(DECK + ".param other=1\n", bench_folder(tmp_path, "c"), "run", fake(calls), store)
    assert len(calls) == 3


def test_a_file_named_twice_deep_is_read(tmp_path):
    calls, store = [], tmp_path / "store"
    for name, cells in (("a", "r1 a b 1\n"), ("b", "r1 a b 2\n")):
        folder = bench_folder(tmp_path, name, f".include {tmp_path / name / 'cells.spice'}\n")
        (folder / "cells.spice").write_text(cells)
        runcache.launch(DECK, folder, "run", fake(calls), store)
    assert len(calls) == 2


def test_a_missing_include_fails(tmp_path):
    folder = bench_folder(tmp_path, "a")
    with pytest.raises(runcache.CacheError):
        runcache.launch(DECK + ".include nothing_here.spice\n", folder, "run", fake([]), tmp_path / "store")


def test_a_garbled_or_short_entry_fails(tmp_path):
    calls, store = [], tmp_path / "store"
    folder = bench_folder(tmp_path, "a")
    runcache.launch(DECK, folder, "run", fake(calls), store)
    entry = store / runcache.key(DECK, folder)
    (entry / "out.txt").unlink()
    with pytest.raises(runcache.CacheError):
        runcache.launch(DECK, bench_folder(tmp_path, "b"), "run", fake(calls), store)
    (entry / "run.json").write_text("{not json")
    with pytest.raises(runcache.CacheError):
        runcache.launch(DECK, bench_folder(tmp_path, "c"), "run", fake(calls), store)
    assert len(calls) == 1


def test_a_file_that_a_model_reads_in_quotes_is_read(tmp_path):
    print("runcache: the compiled logic that d_cosim loads names the run")
    calls, store = [], tmp_path / "store"
    for name, logic in (("a", b"logic 1"), ("b", b"logic 2"), ("c", b"logic 2")):
        folder = bench_folder(tmp_path, name)
        (folder / "logic.vvp").write_bytes(logic)
        deck = DECK + '.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"]\n'
        runcache.launch(deck, folder, "run", fake(calls), store)
    assert len(calls) == 2


def test_comment_lines_do_not_name_a_run(tmp_path):
    print("runcache: cell files that differ in their comment alone give the same run")
    calls, store = [], tmp_path / "store"
    for name, cells in (("a", "* The cells of bench loop\nr1 a b 1\n"), ("b", "* The cells of bench model\nr1 a b 1\n"),
                        ("c", "* The cells of bench model\nr1 a b 2\n")):
        folder = bench_folder(tmp_path, name, ".include cells.spice\n")
        (folder / "cells.spice").write_text(cells)
        runcache.launch(DECK, folder, "run", fake(calls), store)
    assert len(calls) == 2


def test_the_same_files_in_two_bench_folders_give_the_same_run(tmp_path):
    print("runcache: params that include each bench's own copy of the same header share the run")
    calls, store = [], tmp_path / "store"
    for name, header in (("model", "* tt\n.temp 25\n"), ("loop", "* tt\n.temp 25\n"), ("spe", "* ss\n.temp 125\n")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "header.spice").write_text(header)
        (folder / "params.spice").write_text(f"* params\n.include {folder / 'header.spice'}\n.param a=1\n")
        (folder / "attempt.spice").write_text("* way 0\n")
        runcache.launch(DECK, folder, "run", fake(calls), store)
    assert len(calls) == 2


def test_took_names_the_stored_run_and_clears_its_notes(tmp_path):
    print("runcache: a stored run's log line names the store and the first run's CPU time, once")
    runcache.HITS[(str(tmp_path), "walk_retry1")] = ("abcdef0123456789", 40.2)
    runcache.HITS[(str(tmp_path), "other")] = ("ffff", 1.0)
    line = runcache.took(tmp_path, "walk", 0.0)
    assert line == ("walk took 0.0 CPU seconds: the same run, abcdef012345, was in the run store from another "
                    "bench, where it took 40.2")
    assert runcache.took(tmp_path, "walk", 3.5) == "walk took 3.5 CPU seconds"
    assert (str(tmp_path), "other") in runcache.HITS
    runcache.HITS.pop((str(tmp_path), "other"))
