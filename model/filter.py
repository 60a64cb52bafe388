# ==============================================================================
# filter.py : bit-exact look-ahead filter reference
# ==============================================================================
import math

import numba
import numpy as np

WIDTH = 12
FRAC = 8
ONE = 1 << FRAC
WORD_MIN = -(1 << (WIDTH - 1))
WORD_MAX = (1 << (WIDTH - 1)) - 1

# State slots
X1 = 0
Y1 = 1
X2 = 2
Y2 = 3
STATE_SIZE = 8


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------
@numba.njit(cache=False)
def saturate(value):
    if value > WORD_MAX:
        return WORD_MAX
    if value < WORD_MIN:
        return WORD_MIN
    return value


def to_word(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"filter coefficient {value} is not a finite number")
    return int(saturate(math.floor(value * ONE + 0.5)))


def check_word(word):
    if int(word) != word or not WORD_MIN <= word <= WORD_MAX:
        raise ValueError(f"filter word {word} is outside {WIDTH}-bit two's complement")
    return int(word)


def new_state():
    return np.zeros(STATE_SIZE, dtype=np.int64)


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------
@numba.njit(cache=False)
def next_c(state, fn2_word, fd2_word):
    # x is kept as a sign (0 after reset) so fn2 * x(n-2) / 256 is fn2 * sign
    feedback = (fd2_word * state[Y2]) >> FRAC
    return saturate(fn2_word * state[X2] - feedback)


@numba.njit(cache=False)
def filter_step(state, x, fn2_word, fd2_word):
    if x != 1 and x != -1:
        raise ValueError("filter input x must be +1 or -1")
    if (fn2_word < WORD_MIN or fn2_word > WORD_MAX
            or fd2_word < WORD_MIN or fd2_word > WORD_MAX):
        raise ValueError("filter word outside 12-bit two's complement")

    c = next_c(state, fn2_word, fd2_word)
    s_pos = c >= -ONE
    s_neg = c >= ONE
    y = saturate(x * ONE + c)

    state[X2] = state[X1]
    state[Y2] = state[Y1]
    state[X1] = x
    state[Y1] = y

    bit = s_pos if x == 1 else s_neg
    return 1 if bit else -1


# ------------------------------------------------------------------------------
# Whole records
# ------------------------------------------------------------------------------
@numba.njit(cache=False)
def _run(signs, fn2_word, fd2_word, s_pos, s_neg, v):
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    for n in range(signs.size):
        c = next_c(state, fn2_word, fd2_word)
        s_pos[n] = 1 if c >= -ONE else 0
        s_neg[n] = 1 if c >= ONE else 0
        v[n] = filter_step(state, signs[n], fn2_word, fd2_word)


def run(x_bits, fn2_word, fd2_word):
    """Run from reset on x given as bits (0, 1) or signs (-1, +1).

    Returns s_pos and s_neg as 0/1 arrays and v as a +-1 array.
    """
    x_bits = np.asarray(x_bits)
    if x_bits.ndim != 1:
        raise ValueError("x must be a one-dimensional record")
    if x_bits.size and not np.all((x_bits == 0) | (x_bits == 1) | (x_bits == -1)):
        raise ValueError("x holds values other than 0/1 or -1/+1")
    if np.any(x_bits == 0) and np.any(x_bits == -1):
        raise ValueError("x mixes bits (0/1) and signs (-1/+1)")
    fn2_word = check_word(fn2_word)
    fd2_word = check_word(fd2_word)

    signs = np.where(x_bits == 1, 1, -1).astype(np.int64)
    s_pos = np.zeros(signs.size, dtype=np.int64)
    s_neg = np.zeros(signs.size, dtype=np.int64)
    v = np.zeros(signs.size, dtype=np.int64)
    _run(signs, np.int64(fn2_word), np.int64(fd2_word), s_pos, s_neg, v)
    return s_pos, s_neg, v
