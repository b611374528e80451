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

