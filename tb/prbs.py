"""PRBS7 words and the bench's independent check of the received core words."""

SEEDS = [0x7F, 0x71, 0x63, 0x55, 0x47, 0x79, 0x6B, 0x5D]
WORD_BITS = 16


def prbs7_bits(seed, count):
    """x^7 + x^6 + 1 from a nonzero 7-bit state; the output is state bit 6."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} is not a nonzero 7-bit state")
    state, bits = seed, []
    for _ in range(count):
        top = (state >> 6) & 1
        bits.append(top)
        state = ((state << 1) & 0x7F) | (top ^ ((state >> 5) & 1))
    return bits


def pack_words(bits, width=WORD_BITS):
    """Bit 0 of each word is the first on the line."""
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits do not fill {width}-bit words")
    return [sum(bit << k for k, bit in enumerate(bits[i:i + width])) for i in range(0, len(bits), width)]


def prbs7_words(seed, count, width=WORD_BITS):
    return pack_words(prbs7_bits(seed, count * width), width)


def bit_errors(sent, received, latency):
    """Bit errors with the received words `latency` words behind the sent ones, over the overlap."""
    pairs = list(zip(sent, received[latency:]))
    if not pairs:
        raise ValueError("no overlap between sent and received words at that latency")
    return sum(bin(a ^ b).count("1") for a, b in pairs), len(pairs)


def best_latency(sent, received, max_latency):
    """The word latency with the fewest bit errors, its errors and the words compared. Every
    latency compares the same number of words, so a longer overlap can't win by itself."""
    if max_latency < 0 or len(received) < max_latency + 1:
        raise ValueError("too few received words for that latency range")
    count = min(len(sent), len(received) - max_latency)
    if count < 1:
        raise ValueError("no words to compare")
    best = None
    for latency in range(max_latency + 1):
        errors, compared = bit_errors(sent[:count], received[latency:latency + count], 0)
        if best is None or errors < best[1]:
            best = (latency, errors, compared)
    return best
