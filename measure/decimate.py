"""Reference sinc3 decimation."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .sinc import BitstreamError, as_bits

RATIO = 40
ORDER = 3
FULL_SCALE = RATIO ** ORDER
WORD_BITS = 17

# Cycles from a word's last bit to the cycle in which VALID is high: three integrators and
# the output register, each on CLKO's rising edge
LATENCY = 4


def sinc3_weights():
    """Integer taps of the sinc3 filter of ratio 40 (118 taps, sum 64000)."""
    box = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def decimate(bits):
    """Words and the cycles in which each is valid, counted from the cycle of bit 0.

    Word k ends on bit 40 k + 39. A bit of 1 stands for +1 and 0 for -1, and the
    decimator starts as if every bit before bit 0 had been 0.
    """
    bits = as_bits(bits, least=ORDER * RATIO)
    if bits.size % RATIO:
        raise BitstreamError(
            f"truncated bitstream: {bits.size} bits is not a whole number of {RATIO}-bit words")
    count = bits.size // RATIO
    ones = np.convolve(bits.astype(np.int64), sinc3_weights())[RATIO - 1::RATIO][:count]
    words = 2 * ones - FULL_SCALE
    cycles = RATIO * np.arange(count) + RATIO - 1 + LATENCY
    return cycles, words


def read_stream(path):
    """Bits of a stream file, one 0 or 1 a line; blank lines are skipped."""
    bits = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text not in ("0", "1"):
            raise BitstreamError(f"garbled bitstream: line {number} of {path} holds {text[:20]!r}, "
                                 "not one bit")
        bits.append(int(text))
    if not bits:
        raise BitstreamError(f"empty bitstream: no bits in {path}")
    return np.array(bits, dtype=int)


def write_stream(path, bits):
    Path(path).write_text("".join(f"{bit}\n" for bit in as_bits(bits)))


def write_words(path, cycles, words):
    """One line a word: the cycle in which it is valid, then the word in decimal."""
    lines = [f"{cycle} {word}\n" for cycle, word in zip(cycles, words)]
    Path(path).write_text("".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference sinc3 decimation of a stream file")
    parser.add_argument("stream", help="bitstream, one 0 or 1 a line")
    parser.add_argument("--out", required=True, help="words file: cycle and word, one a line")
    args = parser.parse_args(argv)

    try:
        cycles, words = decimate(read_stream(args.stream))
    except (OSError, BitstreamError) as error:
        sys.exit(f"decimate: {error}")
    write_words(args.out, cycles, words)
    print(f"{words.size} words from {args.stream} written to {args.out}")


if __name__ == "__main__":
    main()
