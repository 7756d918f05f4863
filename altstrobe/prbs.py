"""PRBS7 (x^7 + x^6 + 1) for the lane's data, DQS and aggressors."""

PERIOD = 127

# named start states, so each source has its own seed
SEEDS = {
    "victim": 0b1111111,
    "aggressor_left": 0b0010101,
    "aggressor_right": 0b1101010,
}


def prbs7(count, seed=SEEDS["victim"]):
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be non-zero")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


def period(seed=SEEDS["victim"]):
    return prbs7(PERIOD, seed)
