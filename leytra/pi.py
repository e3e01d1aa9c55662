"""Phase interpolator codes and the control words that the slices take."""

CODES = 64
UNITS = 16
GRAY = (0, 1, 3, 2)


def code_controls(code):
    """Thermometer bits th0..th15 and Gray bits (g0, g1) of one slice at a code.

    Units on mixer B count up in quadrants 0 and 2 and down in 1 and 3, so a mixer's polarity only flips while
    it carries no units. Codes wrap modulo 64, so the Q slice takes code_controls(code + 16).
    """
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"a code is an integer, not {code!r}")
    quadrant, step = divmod(code % CODES, UNITS)
    units_on_b = step if quadrant % 2 == 0 else UNITS - step
    therm = tuple(int(unit < units_on_b) for unit in range(UNITS))
    gray = GRAY[quadrant]
    return therm, (gray & 1, gray >> 1)


def slice_controls(code):
    """Controls of the I slice at code and of the Q slice 16 codes later."""
    return code_controls(code), code_controls(code + UNITS)
