"""Decoded array lines of a coarse and fine code pair."""

SEGMENTS = 32
SUBGROUPS = 5


def check(coarse, fine):
    if not (isinstance(coarse, int) and isinstance(fine, int)):
        raise ValueError(f"codes must be integers, got {coarse!r} and {fine!r}")
    if not 0 <= coarse < 64 or not 0 <= fine < 1024:
        raise ValueError(f"code pair {coarse}, {fine} is out of range")


def lines(coarse, fine):
    """Level of every array line: csel0..62, full0..30 and sub0..159."""
    check(coarse, fine)
    segment, partial = divmod(fine, SEGMENTS)
    levels = {f"csel{j}": int(coarse > j) for j in range(63)}
    for k in range(SEGMENTS):
        full = int(segment > k)
        if k < SEGMENTS - 1:
            levels[f"full{k}"] = full
        for i in range(SUBGROUPS):
            levels[f"sub{SUBGROUPS * k + i}"] = int(full or (segment == k and (partial >> i) & 1))
    return levels


def units_on(levels):
    """Fine units switched on: one a full line, 2^i a sub-group line."""
    count = 0
    for name, level in levels.items():
        if name.startswith("full"):
            count += level
        elif name.startswith("sub"):
            count += level << (int(name[3:]) % SUBGROUPS)
    return count
