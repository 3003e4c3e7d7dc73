import math

CODES = range(8)
CENTRE = 24.125e9
F_LOW = 23.90e9
F_HIGH = 24.35e9

# the walk measures code 4 first and takes the code step from code 0 against it
FIRST = 4

# a code whose predicted margin is this close to the best predicted one has its
# neighbours walked too, since the predicted top frequencies carry some error
GUARD_MHZ = 30.0


class TrimError(ValueError):
    pass


def _frequency(what, value):
    if isinstance(value, (str, bytes, bool)) or value is None:
        raise TrimError(f"{what}: expected a frequency, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what}: expected a frequency, got {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise TrimError(f"{what}: expected a positive finite frequency, got {value!r}")
    return number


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


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"{code!r} is not a bank code from 0 to 7")
    return code


def margin(low, high, f_low=F_LOW, f_high=F_HIGH):
    """Band margin in MHz of a code whose frequencies over Vctrl run from low to high."""
    return min(high - f_high, f_low - low) / 1e6


def choose_code(points, f_low=F_LOW, f_high=F_HIGH, codes=CODES):
    """The code of largest band margin among points {code: (f, f)}, and that margin in MHz.

    Every code in codes must be in points; codes=None takes the codes walked."""
    if codes is None:
        codes = sorted(points)
        if not codes:
            raise TrimError("no code was walked")
    missing = [code for code in codes if code not in points]
    if missing:
        raise TrimError(f"codes {missing} missing from the trim walk")

    ranked = []
    for code in sorted(points):
        _code(code)
        low, high = _pair(code, points[code])
        value = margin(low, high, f_low, f_high)
        offset = abs((low + high) / 2 - CENTRE)

        # rounding to 1 Hz keeps float noise from breaking a tie
        ranked.append((-round(value, 6), offset, code, value))

    best = min(ranked)
    return best[2], best[3]


# the shortened walk

def code_step(top_0, top_4):
    """The mean code step in Hz from the top frequencies (Vctrl 0.1 V) of codes 0 and 4."""
    top_0 = _frequency("code 0 at Vctrl 0.1 V", top_0)
    top_4 = _frequency(f"code {FIRST} at Vctrl 0.1 V", top_4)
    step = (top_0 - top_4) / FIRST
    if not step > 0:
        raise TrimError(f"code 0 runs at {top_0 / 1e9:.4f} GHz, not above code {FIRST} at "
                        f"{top_4 / 1e9:.4f} GHz, so the bank step is not positive")
    return step


def nearest_code(point_4, step, centre=CENTRE):
    """The code that code 4's two frequencies and the code step put nearest the centre.

    A set bit adds capacitance, so each code runs one step below the one before."""
    low, high = _pair(FIRST, point_4)
    step = _frequency("code step", step)
    offset = ((low + high) / 2 - centre) / step
    return min(max(math.floor(FIRST + offset + 0.5), CODES[0]), CODES[-1])


def neighbourhood(code):
    code = _code(code)
    return [c for c in (code - 1, code, code + 1) if c in CODES]


def predicted_top(bottom, top_4, bottom_4):
    """A code's top frequency (Vctrl 0.1 V) from its own bottom one (Vctrl 1.1 V) and code 4's
    range over Vctrl.

    The varactors swing the same capacitance at every code, and with C in 1 / f^2 the range
    df = f dC / 2C grows as f^3. The code steps, which differ between the MSB and LSB units,
    do not enter."""
    return bottom + (top_4 - bottom_4) * (bottom / bottom_4) ** 3


def next_code(bottoms, tops, guard=GUARD_MHZ, f_low=F_LOW, f_high=F_HIGH):
    """The next code to walk at Vctrl 1.1 V, or None once the walk brackets every contender.

    bottoms holds the measured frequencies at Vctrl 1.1 V (code 4's at least), tops those at
    0.1 V (code 4's at least); a code's missing top frequency is predicted from its bottom
    one and code 4's range. A contender is a code whose margin is within guard MHz of the
    best, and each contender's neighbours must be walked, codes 0 and 7 aside."""
    if not bottoms:
        raise TrimError("no code was walked at Vctrl 1.1 V")
    top_4 = _frequency(f"code {FIRST} at Vctrl 0.1 V", tops.get(FIRST))
    bottom_4 = _frequency(f"code {FIRST} at Vctrl 1.1 V", bottoms.get(FIRST))

    margins = {}
    for code, bottom in bottoms.items():
        _code(code)
        bottom = _frequency(f"code {code} at Vctrl 1.1 V", bottom)
        if code in tops:
            top = _frequency(f"code {code} at Vctrl 0.1 V", tops[code])
        else:
            top = predicted_top(bottom, top_4, bottom_4)
        margins[code] = margin(bottom, top, f_low, f_high)

    best = max(margins.values())
    contenders = sorted((code for code, value in margins.items() if value >= best - guard),
                        key=lambda code: (-margins[code], code))
    for code in contenders:
        for neighbour in (code - 1, code + 1):
            if neighbour in CODES and neighbour not in bottoms:
                return neighbour
    return None


def bracket(points, f_low=F_LOW, f_high=F_HIGH):
    """The best walked code and its margin, once both its neighbours were walked too.

    Margin falls off on either side of the best code, so a best code at an end of the codes
    walked (0 and 7 aside) means the margin may still grow past it."""
    code, value = choose_code(points, f_low, f_high, codes=None)
    missing = [n for n in (code - 1, code + 1) if n in CODES and n not in points]
    if missing:
        raise TrimError(f"the margin grows up to code {code} ({value:.1f} MHz) at an end of the "
                        f"codes walked {sorted(points)}, and code {missing[0]} was not walked")
    return code, value
