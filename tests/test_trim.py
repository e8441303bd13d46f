"""Host trim search."""

import numpy as np
import pytest

from altasar import trim


def comparator(offset_steps, log=None):
    """Decision of a comparator with the given offset, in trim steps, and shorted inputs."""

    def test(code, search):
        if log is not None:
            log.append((code, search))
        towards = 1 if code & trim.SIGN else -1
        half = 0.5 * towards if search else 0.0
        return offset_steps - trim.signed_level(code) + half > 0

    return test


def nearest(offset_steps):
    return int(np.clip(np.floor(offset_steps + 0.5), -15, 15))


# offsets around every decision point, both signs
EDGES = [m + 0.5 + side for m in range(15) for side in (-0.01, 0.01)]
OFFSETS = [0.2, 1.4, -1.4, 3.0, 7.9, 12.6, 15.2, 40.0, *EDGES, *(-x for x in EDGES)]


@pytest.mark.parametrize("offset", OFFSETS)
def test_search_ends_on_nearest_level(offset):
    code = trim.search(comparator(offset))
    assert trim.signed_level(code) == nearest(offset)


def test_search_order_and_search_flag():
    log = []
    code = trim.search(comparator(5.3, log))
    assert code == trim.SIGN | 5
    assert log[0] == (0, False)
    assert [search for _, search in log[1:]] == [True] * 4
    assert [entry & 15 for entry, _ in log[1:]] == [8, 4, 6, 5]


def test_search_sign_follows_first_decision():
    assert trim.search(comparator(-2.2)) == 2
    assert trim.search(comparator(2.2)) == trim.SIGN | 2


def test_search_refuses_garbled_decision():
    with pytest.raises(TypeError):
        trim.search(lambda code, search: None)
    with pytest.raises(TypeError):
        trim.search(lambda code, search: 1)


def test_signed_level():
    assert trim.signed_level(trim.SIGN | 9) == 9
    assert trim.signed_level(9) == -9
    for bad in (-1, 32, 3.0, None):
        with pytest.raises(ValueError):
            trim.signed_level(bad)


def test_vote_majority():
    assert trim.vote([True] * 5 + [False] * 4) is True
    assert trim.vote([False] * 5 + [True] * 4) is False
    assert trim.vote([True]) is True


def test_vote_on_seeded_noise():
    # A margin of one sigma misleads a single decision about one time in
    # six, and a vote of nine about one time in a hundred.
    rng = np.random.default_rng(7)
    margin, sigma, trials = 1.0, 1.0, 2000
    single_wrong = vote_wrong = 0
    for _ in range(trials):
        decisions = list(margin + sigma * rng.standard_normal(trim.VOTES) > 0)
        single_wrong += not decisions[0]
        vote_wrong += not trim.vote(decisions)
    print(f"single decisions wrong {single_wrong}/{trials}, votes wrong {vote_wrong}/{trials}")
    assert 250 < single_wrong < 400
    assert vote_wrong < 30


def test_vote_refuses_garbled_input():
    with pytest.raises(ValueError):
        trim.vote([True] * 8)
    with pytest.raises(ValueError):
        trim.vote([])
    with pytest.raises(TypeError):
        trim.vote([True] * 8 + [None])
    with pytest.raises(TypeError):
        trim.vote([1] * 9)


def test_bisect_known_threshold():
    assert trim.bisect(lambda x: x > 0.37, -1.0, 2.0, 30) == pytest.approx(0.37, abs=1e-6)
    assert trim.bisect(lambda x: x < -0.8, -3.0, 1.0, 30) == pytest.approx(-0.8, abs=1e-6)


def test_bisect_count_limits_steps():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 0.37

    found = trim.bisect(decide, -1.0, 2.0, 4)
    assert len(calls) == 4 + 2
    assert abs(found - 0.37) <= 3.0 / 2**5
    assert found != pytest.approx(0.37, abs=1e-3)


def test_bisect_many_at_once():
    thresholds = np.array([0.1, -0.3, 2.5])
    calls = []

    def decide(xs):
        calls.append(len(xs))
        return [x > t for x, t in zip(xs, np.tile(thresholds, 2))]

    found = trim.bisect(decide, [-1, -1, 0], [1, 1, 5], 25)
    assert found == pytest.approx(thresholds, abs=1e-6)
    assert calls == [6] + [3] * 25


def test_bisect_refuses_garbled_input():
    with pytest.raises(ValueError):
        trim.bisect(lambda x: x > 5, -1.0, 1.0, 10)
    with pytest.raises(ValueError):
        trim.bisect(lambda x: x > 0, 1.0, -1.0, 10)
    with pytest.raises(ValueError):
        trim.bisect(lambda x: x > 0, -1.0, 1.0, 0)
    with pytest.raises(TypeError):
        trim.bisect(lambda x: None, -1.0, 1.0, 10)
    with pytest.raises(ValueError):
        trim.bisect(lambda xs: [True], [-1, -1], [1, 1], 10)


def ideal_curve(step=0.75, offset=-1.2, levels=range(-15, 16), searched=(1, 2, 4, 8, -1, -2, -4, -8)):
    thresholds = {(level, False): offset + step * level for level in levels}
    for level in searched:
        thresholds[(level, True)] = offset + step * (level - 0.5 * np.sign(level))
    return thresholds


def test_curve_of_an_ideal_dac():
    figures = trim.curve(ideal_curve())
    assert figures["step_mv"] == pytest.approx(0.75)
    assert figures["range_mv"] == pytest.approx(11.25)
    assert figures["min_step_ratio"] == pytest.approx(1.0)
    assert figures["max_step_ratio"] == pytest.approx(1.0)
    assert figures["error_steps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["half_step_min"] == pytest.approx(0.5)
    assert figures["half_step_max"] == pytest.approx(0.5)


def test_curve_range_takes_the_shorter_side():
    thresholds = ideal_curve(offset=0.0)
    thresholds[(0, False)] = 1.5
    assert trim.curve(thresholds)["range_mv"] == pytest.approx(11.25 - 1.5)
    thresholds[(0, False)] = -1.5
    assert trim.curve(thresholds)["range_mv"] == pytest.approx(11.25 - 1.5)


def test_curve_finds_a_missing_code_either_side():
    # level 8 sits a whole step high, so 7 to 8 is two steps and 8 to 9 none
    for level in (8, -7):
        thresholds = ideal_curve(step=1.0, offset=0.0)
        thresholds[(level, False)] += 1.0
        figures = trim.curve(thresholds)
        assert figures["max_step_ratio"] == pytest.approx(2.0)
        assert figures["min_step_ratio"] == pytest.approx(0.0, abs=1e-9)
        assert figures["error_steps"] == pytest.approx(1.0)


def test_curve_sees_a_falling_step():
    thresholds = ideal_curve(step=1.0, offset=0.0)
    thresholds[(4, False)] = 2.5
    assert trim.curve(thresholds)["min_step_ratio"] == pytest.approx(-0.5)


def test_curve_half_step_either_order():
    for low, high in ((3, -2), (-2, 3)):
        thresholds = ideal_curve(step=1.0, offset=0.0)
        thresholds[(low, True)] = thresholds[(low, False)] - 0.7 * np.sign(low)
        thresholds[(high, True)] = thresholds[(high, False)] - 0.2 * np.sign(high)
        figures = trim.curve(thresholds)
        assert figures["half_step_min"] == pytest.approx(0.3)
        assert figures["half_step_max"] == pytest.approx(0.8)


def test_curve_refuses_garbled_input():
    for broken in ({(15, False): 1.0, (-15, False): -1.0},
                   {**ideal_curve(), (3, False): float("nan")},
                   {**ideal_curve(), (16, False): 12.0},
                   {**ideal_curve(), ("3", False): 1.0},
                   {**ideal_curve(levels=(0, 15, -15, 1), searched=(2,))}):
        with pytest.raises(ValueError):
            trim.curve(broken)
    flipped = {key: -value for key, value in ideal_curve().items()}
    with pytest.raises(ValueError):
        trim.curve(flipped)


def test_vote_input_gives_the_vote_of_a_noiseless_comparator():
    rng = np.random.default_rng(11)
    for _ in range(500):
        noise = rng.normal(0.0, 0.3, trim.VOTES)
        threshold = rng.normal(0.0, 0.4)
        assert (trim.vote_input(noise) > threshold) == trim.vote(list(noise > threshold))


def test_vote_input_refuses_garbled_input():
    for broken in ([0.1] * 8, [], [0.1, float("nan"), 0.2], [[0.1, 0.2, 0.3]]):
        with pytest.raises(ValueError):
            trim.vote_input(broken)


def test_rising_bisect_skips_the_bracket():
    print("rising decision, flip at 0.37 inside the bracket")
    calls = []

    def decide(x):
        calls.append(x)
        return x > 0.37

    found = trim.bisect(decide, -1.0, 2.0, 4, rising=True)
    assert len(calls) == 4
    assert abs(found - 0.37) <= 3.0 / 2**5
    assert trim.bisect(lambda x: x > -0.8, -3.0, 1.0, 30, rising=True) == pytest.approx(-0.8, abs=1e-6)


def test_rising_bisect_asks_an_edge_it_never_left():
    print("flip just above low and just below high: one more call each")
    calls = []

    def decide(x):
        calls.append(x)
        return x > -0.99

    assert trim.bisect(decide, -1.0, 1.0, 4, rising=True) == pytest.approx(-1.0 + 2.0 / 32)
    assert calls[-1] == -1.0 and len(calls) == 5
    calls.clear()
    decide_high = lambda x: calls.append(x) or x > 0.99  # noqa: E731
    assert trim.bisect(decide_high, -1.0, 1.0, 4, rising=True) == pytest.approx(1.0 - 2.0 / 32)
    assert calls[-1] == 1.0 and len(calls) == 5


def test_rising_bisect_refuses_a_flip_outside_or_falling():
    print("flip below low, flip above high, falling decision")
    for decide in (lambda x: x > -5.0, lambda x: x > 5.0, lambda x: x < 0.3):
        with pytest.raises(ValueError):
            trim.bisect(decide, -1.0, 1.0, 6, rising=True)


def test_rising_bisect_many_at_once():
    print("three flips at once, one of them beyond its bracket")
    thresholds = np.array([0.1, -0.3, 2.5])
    calls = []

    def decide(xs):
        calls.append(len(xs))
        return [x > t for x, t in zip(xs, thresholds)]

    found = trim.bisect(decide, [-1, -1, 0], [1, 1, 5], 25, rising=True)
    assert found == pytest.approx(thresholds, abs=1e-6)
    assert calls == [3] * 25
    with pytest.raises(ValueError):
        trim.bisect(decide, [-1, -1, 0], [1, 1, 2], 25, rising=True)

