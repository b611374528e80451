# ============================================================================
# gray.py  Gray code conversion of the column count
# ============================================================================

BITS = 10


def to_gray(value, bits=BITS):
    if not 0 <= value < 1 << bits:
        raise ValueError(f"{value} does not fit in {bits} bits")
    return value ^ (value >> 1)


def from_gray(gray, bits=BITS):
    if not 0 <= gray < 1 << bits:
        raise ValueError(f"Gray word {gray} does not fit in {bits} bits")
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def word_from_bits(levels, threshold):
    """Bit voltages, least significant first, sliced at the logic threshold."""
    word = 0
    for position, level in enumerate(levels):
        if level != level:
            raise ValueError(f"bit {position} has no value")
        if abs(level - threshold) < 0.1 * threshold:
            raise ValueError(f"bit {position} sits at {level:.3f} V, too near the threshold to read")
        word |= (level > threshold) << position
    return word
