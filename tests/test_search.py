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
