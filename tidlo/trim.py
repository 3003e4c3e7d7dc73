import math

CODES = range(8)
CENTRE = 24.125e9


class TrimError(ValueError):
    pass


def _pair(code, point):
    if point is None or isinstance(point, (str, bytes)):
        raise TrimError(f"code {code}: expected two frequencies, got {point!r}")
    try:
        low, high = sorted(float(f) for f in point)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: expected two frequencies, got {point!r}") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise TrimError(f"code {code}: non-finite frequency in {point!r}")
    return low, high


def choose_code(points, f_low=23.90e9, f_high=24.35e9):
    missing = [code for code in CODES if code not in points]
    if missing:
        raise TrimError(f"codes {missing} missing from the trim walk")

    ranked = []
    for code in sorted(points):
        low, high = _pair(code, points[code])
        margin = min(high - f_high, f_low - low) / 1e6
        offset = abs((low + high) / 2 - CENTRE)

        # rounding to 1 Hz keeps float noise from breaking a tie
        ranked.append((-round(margin, 6), offset, code, margin))

    best = min(ranked)
    return best[2], best[3]
