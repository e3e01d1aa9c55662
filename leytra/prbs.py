"""PRBS7 and PRBS31 patterns, and piecewise-linear sources for ngspice."""

from pathlib import Path

UI = 62.5e-12
EDGE = 20e-12


def lfsr(order, tap, count, seed):
    """Fibonacci LFSR for x^order + x^tap + 1, no inversion. Each new bit is also the output.

    The state holds the last order bits, the newest in bit 0, so b[n] = b[n - order] ^ b[n - tap].
    """
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"seed must be a nonzero {order}-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=0x7F):
    return lfsr(7, 6, count, seed)


def prbs31(count, seed=0x7FFFFFFF):
    return lfsr(31, 28, count, seed)


def pwl(bits, ui=UI, edge=EDGE, high=1.0, low=0.0, delay=0.0):
    """PWL points (time, volts) for a bit stream.

    Bit k holds from delay + k*ui. A change starts at its bit boundary and takes edge from 0 to
    100% (10 to 90% is then 0.8*edge), so the 50% crossing is edge/2 after the boundary.
    """
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not 0 < edge < ui:
        raise ValueError("edge must be positive and shorter than one UI")
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = delay + index * ui
            points.append((boundary, level[bits[index - 1]]))
            points.append((boundary + edge, level[bits[index]]))
    end = delay + len(bits) * ui
    if end > points[-1][0]:
        points.append((end, level[bits[-1]]))
    return points


def pwl_source(name, positive, negative, points):
    """An inline ngspice PWL voltage source, four points to a continuation line."""
    pairs = [f"{time:.6e} {volts:.6g}" for time, volts in points]
    lines = [f"{name} {positive} {negative} pwl("]
    lines += ["+ " + "  ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    lines.append("+ )")
    return "\n".join(lines)


def write_pwl(path, points):
    """Writes one 'time volts' pair a line, in plain exponent notation.

    ngspice reads the file through the XSPICE filesource model (its own pwl has no file option in
    the default mode). filesource starts the file over after its last point, so the points must
    outlast the run.
    """
    Path(path).write_text("".join(f"{time:.9e} {volts:.9e}\n" for time, volts in points))
