"""The memo of decks that several runs simulate alike: what its key sees, and that a record is read, not rerun."""

import json

import pytest

from achtic import memo


@pytest.fixture
def records(tmp_path, monkeypatch):
    monkeypatch.setattr(memo, "FOLDER", tmp_path / "memo")
    monkeypatch.setattr(memo, "_kit", "kit")
    return tmp_path


def run_folder(root, name, header_lines, cells="* cells of bench x\n.subckt a b\n.ends\n"):
    folder = root / name
    folder.mkdir()
    (folder / "header.spice").write_text("\n".join(header_lines) + "\n")
    (folder / "cells.spice").write_text(cells)
    deck = f"* deck\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n.end\n"
    return folder, deck


def test_runs_that_differ_in_folder_and_comments_share_a_key(records):
    one, deck_one = run_folder(records, "one", ["* tt_1v20_27 temp=-40 vdd=1.08", ".temp 27"])
    two, deck_two = run_folder(records, "two", ["* tt_1v20_27", ".temp 27"], "* cells of bench y\n.subckt a b\n.ends\n")
    assert memo.key(deck_one, one) == memo.key(deck_two, two)


def test_a_changed_included_line_changes_the_key(records):
    one, deck_one = run_folder(records, "one", [".temp 27", ".option seed=1"])
    two, deck_two = run_folder(records, "two", [".temp 27", ".option seed=2"])
    assert memo.key(deck_one, one) != memo.key(deck_two, two)
    three, deck_three = run_folder(records, "three", [".temp 27", ".option seed=1"], ".subckt a c\n.ends\n")
    assert memo.key(deck_one, one) != memo.key(deck_three, three)


def test_a_changed_kit_changes_the_key(records, monkeypatch):
    one, deck = run_folder(records, "one", [".temp 27"])
    before = memo.key(deck, one)
    monkeypatch.setattr(memo, "_kit", "another kit")
    assert memo.key(deck, one) != before


def test_the_second_run_reads_the_record_and_says_so(records):
    one, deck_one = run_folder(records, "one", ["* run one", ".temp 27"])
    two, deck_two = run_folder(records, "two", ["* run two", ".temp 27"])
    calls = []

    def simulate(folder):
        def run():
            calls.append(folder)
            (folder / "search_11.log").write_text("word_0 = 1.2\n")
            return {"word_0": 1.2}
        return run

    first, source = memo.run_once(deck_one, one, "search_11", simulate(one))
    assert (first, source) == ({"word_0": 1.2}, None)
    second, source = memo.run_once(deck_two, two, "search_11", simulate(two))
    assert second == first and source == str(one / "search_11.sp")
    assert calls == [one]
    assert (two / "search_11.sp").read_text() == deck_two
    log = (two / "search_11.log").read_text()
    assert log.startswith("* the memo's record of") and "word_0 = 1.2" in log


def test_a_failed_run_leaves_no_record(records):
    one, deck = run_folder(records, "one", [".temp 27"])

    def fails():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        memo.run_once(deck, one, "search_11", fails)
    assert not list((records / "memo").glob("*.json"))


def test_a_missing_include_fails(records):
    one, deck = run_folder(records, "one", [".temp 27"])
    with pytest.raises(RuntimeError, match="cannot read an included file"):
        memo.key(deck + f".include {one / 'absent.spice'}\n", one)


def test_records_hold_the_deck_that_made_them(records):
    one, deck = run_folder(records, "one", [".temp 27"])

    def run():
        (one / "line_11.log").write_text("line_0 = 2e-9\n")
        return {"line_0": 2e-9}

    memo.run_once(deck, one, "line_11", run)
    [record] = (records / "memo").glob("*.json")
    assert json.loads(record.read_text())["deck"] == str(one / "line_11.sp")
