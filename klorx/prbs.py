import numpy as np


def prbs7(n_bits):
    """Bits of x^7 + x^6 + 1 from an all-ones seed.

    Each step shifts the new bit (bit 7 xor bit 6 of the register) in at the
    bottom and sends it out, so the seed itself is never sent and the sequence
    starts 0, 0, 0, 0, 0, 0, 1, 0.
    """
    if n_bits < 0:
        raise ValueError("n_bits must not be negative")
    state = 0x7F
    bits = np.empty(n_bits, dtype=np.int8)
    for i in range(n_bits):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[i] = new
    return bits


def gray_symbols(bits):
    """Pairs bits into PAM4 symbols, first bit as MSB, Gray coded."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) % 2:
        raise ValueError("need a flat array of an even number of bits")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    msb = bits[0::2].astype(int)
    lsb = bits[1::2].astype(int)
    # 00, 01, 11, 10 onto -3, -1, +1, +3
    index = 2 * msb + (msb ^ lsb)
    return (2 * index - 3).astype(int)


def check_symbols(symbols):
    symbols = np.asarray(symbols)
    if not np.isin(symbols, (-3, -1, 1, 3)).all():
        raise ValueError("symbols must be -3, -1, 1 or 3")
    return symbols.astype(int)


def thermometer(symbols):
    """Outputs (t1, t2, t3) of the low, middle and high slicers."""
    symbols = check_symbols(symbols)
    return ((symbols > -2).astype(np.int8),
            (symbols > 0).astype(np.int8),
            (symbols > 2).astype(np.int8))


def msb_lsb(symbols):
    t1, t2, t3 = thermometer(symbols)
    return t2, t1 ^ t3
