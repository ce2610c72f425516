#!/usr/bin/env python3
"""PRBS7 bit source"""

import argparse
import sys


def prbs7(count, seed=0b1111111):
    if not 0 < seed < 128:
        raise ValueError("the PRBS7 seed must be a non-zero 7-bit value")

    # Shift x^7 + x^6 + 1, newest bit in the LSB
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write PRBS7 bits (x^7 + x^6 + 1), one a line.")
    parser.add_argument("count", type=int, help="number of bits")
    parser.add_argument("-o", "--output", help="output file (standard output if omitted)")
    args = parser.parse_args(argv)
    if args.count < 0:
        parser.error("count must not be negative")

    text = "".join(f"{bit}\n" for bit in prbs7(args.count))
    if args.output is None:
        sys.stdout.write(text)
        return 0
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"prbs: wrote {args.count} PRBS7 bits to {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
