# ============================================================================
# metrics.py   Hamming distance, weight and flips of PUF responses
# ============================================================================

import itertools

import numpy as np


def bits(response):
    """A response as an array of 0 and 1, from a string such as '0110' or a sequence of 0 and 1."""
    if isinstance(response, str):
        if not response or set(response) - {"0", "1"}:
            raise ValueError(f"a response string holds only 0 and 1, not {response!r}")
        return np.array([int(char) for char in response], dtype=np.uint8)
    array = np.asarray(response)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("a response is a non-empty sequence of bits")
    if not np.isin(array, (0, 1)).all():
        raise ValueError("a response holds only 0 and 1")
    return array.astype(np.uint8)


def fractional_hd(first, second):
    """Share of bit positions in which two responses of equal length differ."""
    first, second = bits(first), bits(second)
    if first.size != second.size:
        raise ValueError(f"responses of {first.size} and {second.size} bits cannot be compared")
    return float(np.count_nonzero(first != second)) / first.size


def fractional_hw(response):
    """Share of ones in a response."""
    response = bits(response)
    return float(np.count_nonzero(response)) / response.size


def mean_inter_hd(responses):
    """Mean fractional Hamming distance over every pair of responses (28 pairs for eight chips)."""
    responses = [bits(response) for response in responses]
    if len(responses) < 2:
        raise ValueError("inter-chip distance needs at least two responses")
    pairs = list(itertools.combinations(responses, 2))
    return sum(fractional_hd(first, second) for first, second in pairs) / len(pairs)


def flipped(enrolled, others):
    """Per bit, whether it differs from enrollment in any of the other responses."""
    enrolled = bits(enrolled)
    if not others:
        raise ValueError("flips need at least one response besides enrollment")
    found = np.zeros(enrolled.size, dtype=bool)
    for other in others:
        other = bits(other)
        if other.size != enrolled.size:
            raise ValueError(f"a response of {other.size} bits against an enrollment of {enrolled.size}")
        found |= other != enrolled
    return found


def worst(named, higher_is_worse=True):
    """The (name, value) pair with the worst value; ties go to the first named."""
    if not named:
        raise ValueError("no values to choose from")
    pick = max if higher_is_worse else min
    return pick(named.items(), key=lambda pair: pair[1])
