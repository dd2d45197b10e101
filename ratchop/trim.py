import math
import operator

# Every current is counted positive into jp, like the DAC's positive codes.
# A positive offset_current is therefore cancelled by a negative code (t4 = 1,
# current into jn), and the residual input offset is
#     Vres = (offset_current + code * step) / gm

CODES = range(-15, 16)


# CODE AND BITS

def code_to_bits(code):
    """Sign-magnitude code to (t0, t1, t2, t3, t4)."""
    try:
        code = operator.index(code)
    except TypeError as error:
        raise ValueError(f"code {code!r} is not an integer") from error
    if code not in CODES:
        raise ValueError(f"code {code} outside -15..15")
    magnitude = abs(code)
    return tuple((magnitude >> bit) & 1 for bit in range(4)) + (int(code < 0),)


def bits_to_code(bits):
    bits = tuple(bits)
    if len(bits) != 5 or any(bit not in (0, 1) or isinstance(bit, float) for bit in bits):
        raise ValueError(f"bits {bits!r} are not five 0/1 values")
    magnitude = sum(int(bit) << index for index, bit in enumerate(bits[:4]))
    return -magnitude if bits[4] else magnitude


# PRODUCTION TRIM

def choose_code(ripple_of_code):
    """Code of least ripple over all 31 codes, inputs shorted, as (code, ripple)."""
    # Codes are tried in order of magnitude, so a tie keeps the smaller one.
    order = sorted(CODES, key=abs)
    best_code, best_ripple = None, math.inf
    for code in order:
        ripple = float(ripple_of_code(code))
        if not (math.isfinite(ripple) and ripple >= 0):
            raise ValueError(f"ripple {ripple} at code {code}")
        if ripple < best_ripple:
            best_code, best_ripple = code, ripple
    return best_code, best_ripple
