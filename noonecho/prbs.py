from dataclasses import dataclass

import numpy as np

WORD_BITS = 16

# Taps of x^7 + x^6 + 1 and x^15 + x^14 + 1
ORDERS = (7, 15)


def _check_order(order: int) -> None:
    if order not in ORDERS:
        raise ValueError(f"PRBS order {order} is not supported (7 or 15)")


def _check_seed(order: int, seed: int) -> None:
    if not 0 < seed < (1 << order):
        raise ValueError(f"PRBS{order} seed {seed:#x} must be a nonzero {order}-bit value")


def default_seed(order: int) -> int:
    _check_order(order)
    return (1 << order) - 1


# The register holds the last `order` bits sent, the newest in bit 0. Each new bit is
# register[order-1] xor register[order-2], so the stream obeys s[k] = s[k-order] xor s[k-order+1].
def prbs_bits(order: int, count: int, seed: int | None = None) -> np.ndarray:
    _check_order(order)
    if seed is None:
        seed = default_seed(order)
    _check_seed(order, seed)
    if count < 0:
        raise ValueError("bit count must not be negative")

    mask = (1 << order) - 1
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for k in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | bit) & mask
        bits[k] = bit
    return bits


# WORDS

def bits_to_words(bits) -> np.ndarray:
    bits = _as_bits(bits)
    if len(bits) % WORD_BITS:
        raise ValueError(f"{len(bits)} bits is not a whole number of {WORD_BITS}-bit words")
    weights = 1 << np.arange(WORD_BITS, dtype=np.int64)
    return (bits.reshape(-1, WORD_BITS).astype(np.int64) * weights).sum(axis=1)


def words_to_bits(words) -> np.ndarray:
    words = np.asarray(words, dtype=np.int64)
    if words.ndim != 1:
        raise ValueError("words must be a one-dimensional sequence")
    if np.any(words < 0) or np.any(words >= 1 << WORD_BITS):
        raise ValueError(f"a word is outside 0 .. {(1 << WORD_BITS) - 1}")
    shifts = np.arange(WORD_BITS, dtype=np.int64)
    return ((words[:, None] >> shifts) & 1).astype(np.uint8).reshape(-1)


def prbs_words(order: int, count: int, seed: int | None = None) -> np.ndarray:
    return bits_to_words(prbs_bits(order, count * WORD_BITS, seed))


# CHECKER

@dataclass(frozen=True)
class CheckResult:
    errors: int
    compared: int
    error_positions: np.ndarray


# The first `order` bits load the checker, which then runs free, so one wrong bit counts once.
# A wrong bit among the loading bits throws the checker off and shows as about half the
# bits in error; it is reported as such and never hidden.
def check_bits(bits, order: int) -> CheckResult:
    _check_order(order)
    bits = _as_bits(bits)
    if len(bits) <= order:
        raise ValueError(f"PRBS{order} check needs more than {order} bits, got {len(bits)}")

    seed = 0
    for bit in bits[:order]:
        seed = (seed << 1) | int(bit)
    if seed == 0:
        # An all-zero load would run the checker at zero forever
        seed = 1
    expected = prbs_bits(order, len(bits) - order, seed)
    wrong = np.flatnonzero(expected != bits[order:]) + order
    return CheckResult(errors=len(wrong), compared=len(bits) - order, error_positions=wrong)


def check_words(words, order: int) -> CheckResult:
    return check_bits(words_to_bits(words), order)


def _as_bits(bits) -> np.ndarray:
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a one-dimensional sequence")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)
