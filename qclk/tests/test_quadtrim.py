import pytest

from qclk import quadtrim


def linear(at16, step=0.5):
    """Error against code: at16 degrees at code 16, step degrees more a code."""
    return lambda code: at16 + step * (code - 16)


def test_search_keeps_the_closer_lower_code():
    trials, errors, final, fail = quadtrim.search(linear(1.3))
    assert trials == [16, 8, 12, 14, 13]
    assert errors == pytest.approx([1.3, -2.7, -0.7, 0.3, -0.2])
    assert (final, fail) == (13, False)


def test_search_keeps_the_closer_cleared_code():
    trials, _, final, fail = quadtrim.search(linear(1.1))
    assert trials == [16, 8, 12, 14, 13]
    assert (final, fail) == (14, False)


def test_search_q_early():
    trials, _, final, _ = quadtrim.search(linear(-1.3))
    assert trials == [16, 24, 20, 18, 19]
    assert final == 19


def test_search_flags_both_ends():
    trials, _, final, fail = quadtrim.search(linear(20.0))
    assert trials == [16, 8, 4, 2, 1]
    assert (final, fail) == (0, True)
    trials, _, final, fail = quadtrim.search(linear(-20.0))
    assert trials == [16, 24, 28, 30, 31]
    assert (final, fail) == (31, True)


def test_search_fails_on_a_missing_reading():
    with pytest.raises(ValueError):
        quadtrim.search(lambda code: float("nan"))


def test_replay_follows_the_readings():
    trials, errors, final, _ = quadtrim.search(linear(1.1))
    assert quadtrim.replay(zip(trials, errors)) == (final, False)


def test_replay_rejects_a_wrong_code_or_count():
    trials, errors, _, _ = quadtrim.search(linear(1.1))
    trials[2] = 11
    with pytest.raises(ValueError):
        quadtrim.replay(zip(trials, errors))
    with pytest.raises(ValueError):
        quadtrim.replay([(16, 1.0)] * 4)
