PERIOD = 127
PERIOD_15 = 32767

# named start states, so each source has its own seed
SEEDS = {
    "victim": 0b1111111,
}
SEEDS_15 = {
    "aggressor_left": 0b000000000000001,
    "aggressor_right": 0b101011001110001,
}


def _lfsr(count, seed, width, tap):
    mask = (1 << width) - 1
    state = seed & mask
    if state == 0:
        raise ValueError(f"a PRBS{width} seed must be non-zero")
    bits = []
    for _ in range(count):
        bit = ((state >> (width - 1)) ^ (state >> (tap - 1))) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & mask
    return bits


# x^7 + x^6 + 1
def prbs7(count, seed=SEEDS["victim"]):
    return _lfsr(count, seed, 7, 6)


# x^15 + x^14 + 1
def prbs15(count, seed):
    return _lfsr(count, seed, 15, 14)


def period(seed=SEEDS["victim"]):
    return prbs7(PERIOD, seed)
