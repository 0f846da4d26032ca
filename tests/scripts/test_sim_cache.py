"""Tests of scripts/sim_cache.py: the key follows every input and nothing else, a stored run is
copied and not rerun, a failed run is not stored, and a missing input fails."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import sim_cache as sc  # noqa: E402


def _inputs(tmp, name, netlist_text="R1 a 0 1k\n", kit_text="* kit\n"):
    d = tmp / name
    d.mkdir()
    kit = tmp / "kit.spice"
    if not kit.exists():
        kit.write_text(kit_text)
    header = d / "header.spice"
    header.write_text(f"* tt\n.include {kit}\n.temp 27\n")
    netlist = d / "cells.spice"
    netlist.write_text(netlist_text)
    deck = f"title\n.include {header}\n.include {netlist}\nV1 a 0 1\n.end\n"
    return deck, str(header), str(netlist)


def test_key_is_the_same_for_the_same_content_under_other_paths(tmp_path):
    a = _inputs(tmp_path, "a")
    b = _inputs(tmp_path, "b")
    assert sc.run_key(*a, version="v") == sc.run_key(*b, version="v")


def test_key_follows_netlist_deck_files_kit_and_version(tmp_path):
    deck, header, netlist = _inputs(tmp_path, "a")
    base = sc.run_key(deck, header, netlist, version="v")
    other = _inputs(tmp_path, "b", netlist_text="R1 a 0 2k\n")
    assert sc.run_key(*other, version="v") != base
    assert sc.run_key(deck.replace("V1 a 0 1", "V1 a 0 2"), header, netlist, version="v") != base
    extra = tmp_path / "image.vvp"
    extra.write_text("one")
    k1 = sc.run_key(deck, header, netlist, [str(extra)], version="v")
    extra.write_text("two")
    assert sc.run_key(deck, header, netlist, [str(extra)], version="v") != k1
    assert sc.run_key(deck, header, netlist, version="w") != base
    kit = tmp_path / "kit.spice"
    kit.write_text("* another kit file, longer\n")
    assert sc.run_key(deck, header, netlist, version="v") != base


def test_missing_input_fails(tmp_path):
    deck, header, netlist = _inputs(tmp_path, "a")
    with pytest.raises(OSError):
        sc.run_key(deck, header, str(tmp_path / "none.spice"), version="v")


def _command(count_file):
    # counts its own runs, writes a figure and a second file
    return ("sh", "-c", f"echo run >> {count_file}; echo 'x = 1'; echo wave > wave.txt")


def test_stored_run_is_copied_not_rerun(tmp_path):
    store = tmp_path / "store"
    count = tmp_path / "count.txt"
    r1 = tmp_path / "r1"
    r2 = tmp_path / "r2"
    r1.mkdir()
    r2.mkdir()
    (r1 / "run.sp").write_text("deck one\n")
    (r2 / "run.sp").write_text("deck two\n")
    assert sc.run(str(r1), "k", str(store), _command(count)) == (0, False)
    assert sc.run(str(r2), "k", str(store), _command(count)) == (0, True)
    assert count.read_text().count("run") == 1
    assert (r2 / "run.log").read_text() == "x = 1\n"
    assert (r2 / "wave.txt").read_text() == "wave\n"
    assert (r2 / "run.sp").read_text() == "deck two\n"          # its own deck is kept
    assert (r2 / "cached_from.txt").read_text().strip() == str(r1)
    assert not (r1 / "cached_from.txt").exists()


def test_failed_run_is_not_stored(tmp_path):
    store = tmp_path / "store"
    r1 = tmp_path / "r1"
    r1.mkdir()
    assert sc.run(str(r1), "k", str(store), ("sh", "-c", "echo broken; exit 3")) == (3, False)
    count = tmp_path / "count.txt"
    assert sc.run(str(r1), "k", str(store), _command(count)) == (0, False)
    assert count.read_text().count("run") == 1


def test_key_ignores_comment_lines_of_header_and_netlist(tmp_path):
    a = _inputs(tmp_path, "a", netlist_text="* The cells of bench one\nR1 a 0 1k\n")
    b = _inputs(tmp_path, "b", netlist_text="* The cells of bench two\nR1 a 0 1k\n")
    assert sc.run_key(*a, version="v") == sc.run_key(*b, version="v")
