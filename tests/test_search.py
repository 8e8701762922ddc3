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
    from achtic.search import predicted_code, walk
    cases = [counts_from(start / 4, per_code / 100) for start in range(100, 150, 3) for per_code in (22, 28, 36, 43, 55)]
    cases += [lambda code: 30, lambda code: 33, lambda code: None]
    for count_at in cases:
        want = msb_first(count_at)
        for first in range(32):
            assert walk(count_at, first) == want
        assert walk(count_at, predicted_code(count_at(16))) == want


def test_walk_is_three_decks_when_the_prediction_holds():
    from achtic.search import predicted_code, walk
    asked = []
    count = counts_from(30.0, 0.36)

    def count_at(code):
        if code not in asked:
            asked.append(code)
        return count(code)
    code = walk(count_at, predicted_code(count_at(16)))
    assert count(code) <= 32 < count(code + 1)
    assert len(asked) == 3


def test_prediction_moves_down_for_a_fast_line_and_up_for_a_slow_one():
    from achtic.search import predicted_code
    assert predicted_code(32) == 16
    assert predicted_code(35) == 8
    assert predicted_code(30) == 22
    assert predicted_code(None) == 0
    assert predicted_code(20) == 31
