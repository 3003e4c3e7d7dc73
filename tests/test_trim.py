import math

import pytest

from tidlo.trim import TrimError, choose_code


def walk(**changes):
    # every code covers nothing until a test gives it a span
    points = {code: (23.0e9 + code * 0.1e9, 22.9e9 + code * 0.1e9) for code in range(8)}
    points.update({int(key[1:]): value for key, value in changes.items()})
    return points


def test_better_code_first_or_last():
    narrow = (24.40e9, 23.85e9)
    wide = (24.45e9, 23.80e9)

    assert choose_code(walk(c0=wide, c7=narrow)) == (0, pytest.approx(100.0))
    assert choose_code(walk(c0=narrow, c7=wide)) == (7, pytest.approx(100.0))


def test_order_within_pair_does_not_matter():
    assert choose_code(walk(c3=(23.80e9, 24.45e9))) == (3, pytest.approx(100.0))


def test_tie_goes_to_centred_span_then_lower_code():
    centred = (24.40e9, 23.85e9)
    shifted = (24.45e9, 23.85e9)

    assert choose_code(walk(c2=shifted, c5=centred)) == (5, pytest.approx(50.0))
    assert choose_code(walk(c2=centred, c5=centred)) == (2, pytest.approx(50.0))


@pytest.mark.parametrize("value", [None, math.nan, (24.4e9,), (24.4e9, math.nan), 24.4e9, "24.4e9"])
def test_missing_point_raises(value):
    with pytest.raises(TrimError):
        choose_code(walk(c4=value))


def test_absent_code_raises():
    points = walk()
    del points[6]
    with pytest.raises(TrimError, match="6"):
        choose_code(points)


def test_no_covering_code_returns_negative_margin():
    points = walk(c1=(24.30e9, 23.95e9), c6=(24.32e9, 24.00e9))
    assert choose_code(points) == (1, pytest.approx(-50.0))


# the shortened walk

from tidlo.trim import bracket, code_step, nearest_code, neighbourhood, next_code, predicted_top


def test_code_step_from_codes_0_and_4():
    assert code_step(24.8e9, 24.2e9) == pytest.approx(150e6)


@pytest.mark.parametrize("top_0, top_4, message", [
    (24.2e9, 24.8e9, "not positive"), (24.2e9, 24.2e9, "not positive"),
    (math.nan, 24.2e9, "code 0"), (24.8e9, None, "code 4"), ("24.8e9", 24.2e9, "code 0"),
    (-24.8e9, 24.2e9, "positive")])
def test_garbled_code_step_fails(top_0, top_4, message):
    with pytest.raises(TrimError, match=message):
        code_step(top_0, top_4)


@pytest.mark.parametrize("centre_4, code", [
    (24.125e9, 4), (24.125e9 + 160e6, 5), (24.125e9 - 160e6, 3),
    (24.125e9 + 74e6, 4), (24.125e9 + 76e6, 5), (24.125e9 - 76e6, 3),
    (24.125e9 + 2e9, 7), (24.125e9 - 2e9, 0)])
def test_nearest_code(centre_4, code):
    # either order of the pair, with the centre above and below the band centre
    pair = (centre_4 + 350e6, centre_4 - 350e6)
    assert nearest_code(pair, 150e6) == code
    assert nearest_code(pair[::-1], 150e6) == code


@pytest.mark.parametrize("pair, step", [((24.4e9,), 150e6), ((24.4e9, math.nan), 150e6),
                                        ((24.4e9, 23.9e9), 0.0), ((24.4e9, 23.9e9), math.inf),
                                        (None, 150e6)])
def test_garbled_nearest_code_fails(pair, step):
    with pytest.raises(TrimError):
        nearest_code(pair, step)


@pytest.mark.parametrize("code, expected", [(0, [0, 1]), (4, [3, 4, 5]), (7, [6, 7])])
def test_neighbourhood(code, expected):
    assert neighbourhood(code) == expected


@pytest.mark.parametrize("code", [-1, 8, 3.0, "3", None])
def test_bad_neighbourhood_fails(code):
    with pytest.raises(TrimError, match="bank code"):
        neighbourhood(code)


def bottoms_of(codes, centre_4=24.125e9, step=150e6, span=700e6):
    return {code: centre_4 - (code - 4) * step - span / 2 for code in codes}


def test_walk_done_once_the_best_is_bracketed():
    tops = {4: 24.125e9 + 350e6}
    assert next_code(bottoms_of([3, 4, 5]), tops) is None


@pytest.mark.parametrize("centre_4, first, second", [(24.125e9 + 300e6, 6, 7), (24.125e9 - 300e6, 2, 1)])
def test_walk_extends_towards_the_growing_margin(centre_4, first, second):
    # the margin grows past code 5 in one case and past code 3 in the other
    tops = {4: centre_4 + 350e6}
    assert next_code(bottoms_of([3, 4, 5], centre_4), tops) == first
    walked = sorted({3, 4, 5, first})
    assert next_code(bottoms_of(walked, centre_4), tops) == second


def test_close_contender_gets_its_neighbour():
    # codes 4 and 5 within the guard of each other, so 6 is walked as well
    centre_4 = 24.125e9 + 70e6
    tops = {4: centre_4 + 350e6}
    assert next_code(bottoms_of([3, 4, 5], centre_4), tops) == 6
    assert next_code(bottoms_of([3, 4, 5], centre_4), tops, guard=0.0) is None


def test_measured_top_overrides_prediction():
    tops = {4: 24.125e9 + 350e6, 5: 24.125e9 + 350e6}
    assert next_code(bottoms_of([3, 4, 5]), tops) == 6


# a walk at slow_hot (GHz): the MSB units step code 3 to 4 by 60 MHz and code 2 to 3 by
# 188 MHz at Vctrl 0.1 V, against a mean step of 160 MHz from code 0
SLOW_HOT_TOPS = {0: 24.9104e9, 2: 24.5179e9, 3: 24.3300e9, 4: 24.2701e9}
SLOW_HOT_BOTTOMS = {2: 23.8537e9, 3: 23.6792e9, 4: 23.6239e9}


@pytest.mark.parametrize("code", [2, 3])
def test_top_predicted_from_the_bottom_and_code_4s_range(code):
    top = predicted_top(SLOW_HOT_BOTTOMS[code], SLOW_HOT_TOPS[4], SLOW_HOT_BOTTOMS[4])
    assert top == pytest.approx(SLOW_HOT_TOPS[code], abs=2e6)


def test_uneven_msb_step_walks_past_the_best_code():
    # code 3's top lies 100 MHz below the mean step's, so code 2 leads and code 1 is walked
    tops = {code: SLOW_HOT_TOPS[code] for code in (0, 4)}
    assert next_code(SLOW_HOT_BOTTOMS, tops) == 1


@pytest.mark.parametrize("bottoms, tops", [
    ({}, {4: 24.4e9}), ({3: 23.8e9}, {4: 24.4e9}), ({3: 23.8e9}, {}), ({3: math.nan}, {4: 24.4e9}),
    ({3: "23.8e9"}, {4: 24.4e9}), ({9: 23.8e9}, {4: 24.4e9})])
def test_garbled_next_code_fails(bottoms, tops):
    with pytest.raises(TrimError):
        next_code(bottoms, tops)


def test_bracket_picks_the_better_neighbour_in_both_orders():
    better, middle, worse, poor = (24.40e9, 23.85e9), (24.39e9, 23.86e9), (24.38e9, 23.88e9), (24.2e9, 23.5e9)

    assert bracket({2: poor, 3: better, 4: worse, 5: middle, 6: poor}) == (3, pytest.approx(50.0))
    assert bracket({2: poor, 3: middle, 4: worse, 5: better, 6: poor}) == (5, pytest.approx(50.0))


def test_bracket_at_the_last_code_needs_no_outer_neighbour():
    assert bracket({6: (24.30e9, 23.70e9), 7: (24.40e9, 23.85e9)}) == (7, pytest.approx(50.0))


def test_unbracketed_best_fails():
    with pytest.raises(TrimError, match="code 6 was not walked"):
        bracket({3: (24.2e9, 23.5e9), 4: (24.3e9, 23.6e9), 5: (24.40e9, 23.85e9)})


@pytest.mark.parametrize("points", [{}, {4: None}, {4: (24.4e9,)}, {4: (24.4e9, math.nan)}])
def test_garbled_bracket_fails(points):
    with pytest.raises(TrimError):
        bracket(points)
