from achtic.search import meets_criterion


def test_criterion_needs_the_code_and_the_next_one():
    assert meets_criterion({16: 33, 8: 32, 12: 33, 10: 32, 11: 33}, 10)
    assert not meets_criterion({16: 33, 8: 32, 12: 33, 10: 32, 11: 32}, 10)
    assert not meets_criterion({16: 33, 8: 32, 12: 33, 11: 33}, 10)
    assert not meets_criterion({16: 33, 8: 32, 12: 33, 10: 32}, 10)


def test_no_second_transition_is_more_than_32_taps():
    assert meets_criterion({23: 31, 24: None}, 23)
    assert not meets_criterion({23: None, 24: None}, 23)


def test_saturated_codes_never_converge():
    counts = {code: 30 for code in range(32)}
    assert not meets_criterion(counts, 31)
    assert not meets_criterion({1: 33}, 0)


def msb_first(count_at):
    """The logic's search: MSB first, a trial bit kept when the count is at most 32."""
    kept = 0
    for bit in reversed(range(5)):
        trial = kept | (1 << bit)
        count = count_at(trial)
        if count is not None and count <= 32:
            kept = trial
    return kept


def counts_from(start, per_code):
    """Counts that grow with the code; None beyond a full line of 40 taps."""
    def count_at(code):
        value = int(start + per_code * code)
        return None if value > 40 else value
    return count_at


def test_walk_finds_the_code_of_the_msb_first_search():
    from achtic.search import FIRST_CODE, predicted_code, walk
    cases = [counts_from(start / 4, per_code / 100) for start in range(100, 150, 3) for per_code in (22, 28, 36, 43, 55)]
    cases += [lambda code: 30, lambda code: 33, lambda code: None]
    for count_at in cases:
        want = msb_first(count_at)
        for first in range(32):
            assert walk(count_at, first) == want
        assert walk(count_at, predicted_code(count_at(FIRST_CODE))) == want


def decks_of_search(count):
    from achtic.search import FIRST_CODE, predicted_code, walk
    asked = []

    def count_at(code):
        if code not in asked:
            asked.append(code)
        return count(code)
    code = walk(count_at, predicted_code(count_at(FIRST_CODE)))
    assert count(code) <= 32 < count(code + 1)
    return len(asked)


def test_walk_is_at_most_three_decks_on_the_three_processes():
    # counts 2 ns / LSB from the dac bench's codes 0 and 31 at 27 C, 1.2 V, with the first transition 3 taps in:
    # typical 65.6 to 47.5 ps, fast 65.4 to 44.9 ps, and slow about 0.28 taps a code reaching code 8
    typical = counts_from(2000 / 65.6 + 1, (2000 / 47.5 - 2000 / 65.6) / 31)
    fast = counts_from(2000 / 65.4 + 1, (2000 / 44.9 - 2000 / 65.4) / 31)
    slow = counts_from(30.4, 0.28)
    assert decks_of_search(typical) <= 3
    assert decks_of_search(fast) <= 3
    assert decks_of_search(slow) <= 3


def test_prediction_moves_down_for_a_fast_line_and_up_for_a_slow_one():
    from achtic.search import FIRST_CODE, predicted_code
    # a count of 32 at FIRST_CODE means 32.5 taps: 0.5 / 0.36 codes below the 33rd tap, so one code up
    assert FIRST_CODE == 5
    assert predicted_code(32) == 6
    assert predicted_code(33) == 3
    assert predicted_code(31) == 9
    assert predicted_code(34) == 0
    assert predicted_code(None) == 0
    assert predicted_code(20) == 31


def test_first_code_of_the_process_takes_two_decks():
    from achtic.search import first_code, predicted_code, walk
    lines = {"tt": counts_from(29.84, 0.34), "ss": counts_from(29.52, 0.26), "ff": counts_from(30.9, 0.4)}
    for process, count in lines.items():
        asked = []

        def count_at(code):
            if code not in asked:
                asked.append(code)
            return count(code)
        first = first_code(process)
        code = walk(count_at, predicted_code(count_at(first), first))
        assert code == msb_first(count)
        assert len(asked) == 2, (process, asked)


def test_first_code_keeps_the_msb_first_result():
    from achtic.search import first_code, predicted_code, walk
    cases = [counts_from(start / 4, per_code / 100) for start in range(100, 150, 3) for per_code in (22, 28, 36, 43, 55)]
    for process in ("tt", "ss", "ff", "sf"):
        first = first_code(process)
        for count_at in cases:
            assert walk(count_at, predicted_code(count_at(first), first)) == msb_first(count_at)


def test_first_code_reads_the_process(monkeypatch):
    from achtic.search import FIRST_CODE, first_code
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert first_code() == 13
    monkeypatch.setenv("SIGNOFF_PROCESS", "fs")
    assert first_code() == FIRST_CODE
    monkeypatch.delenv("SIGNOFF_PROCESS")
    assert first_code() == FIRST_CODE
