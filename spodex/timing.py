"""The lane's timing and patterns, shared by the lane bench, the block benches and the model."""

UI = 500e-12
STROBE_PERIOD = 1e-9
WORD_PERIOD = 4e-9
BITS_PER_WORD = 8
VREF_CODES = 64
DLY_CODES = 128
PINS = 9

# stimulus
CLOCK_START = 0.2e-9
CLOCK_EDGE = 40e-12
# parallel words change this long after each ck250 rising edge, inside ser8's window
DATA_CHANGE = 0.3e-9
CLOCK_R = 50
DATA_EDGE = 50e-12
DATA_R = 100
AGGRESSOR_EDGE = 60e-12
AGGRESSOR_R = 40
CODE_R = 1000

# patterns
VICTIM_SEED = 0x7F
AGGRESSORS = (("agg1", 0x35), ("agg2", 0x4B))
AGGRESSOR_SEEDS = tuple(seed for _, seed in AGGRESSORS)

# slot 0 is the bit that d0 of the first word carries, launched 7 UI after the first ck250 edge
SER8_LATENCY_SLOTS = 7
SLOT_ZERO = CLOCK_START + CLOCK_EDGE / 2 + SER8_LATENCY_SLOTS * UI

# The run allows SETTLE_TIME for dcc. Its duty settles in 6 to 10 ns from a cold
# start, but at ss the trim creeps back 17 mV after its overshoot and comes within
# 5 mV of its final value only at 16 ns. Bits are compared from the later of the
# first bits through the transmitter and the end of the settling that the lane
# finds in the trim.
SETTLE_TIME = 17e-9
FIRST_COMPARED = 6e-9
COMPARED_BITS = 132
READ_BEFORE_NEXT = 50e-12


def pwl(times, levels, edge):
    """PWL points for a level sequence switching at the given times with linear edges."""
    points = [(0.0, levels[0])]
    for t, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points.append((t, before))
            points.append((t + edge, after))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def bit_levels(bits, vdd):
    return [vdd if b else 0.0 for b in bits]
