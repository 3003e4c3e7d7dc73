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
