"""PRBS7 bit source and ngspice PWL writer for the benches."""

import argparse


def prbs7(count, seed=0x7f):
    """Bits of x^7 + x^6 + 1, each the new feedback bit; bit 0 of the state is the newest."""
    if not 0 < seed <= 0x7f:
        raise ValueError(f"seed must be a non-zero 7-bit state, not {seed:#x}")
    if count < 0:
        raise ValueError(f"count must not be negative, not {count}")

    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7f
        bits.append(bit)
    return bits


def pwl(bits, ui, start, low, high, edge):
    """PWL(...) text for bit k over [start + k*ui, start + (k+1)*ui), edges centred on the boundaries.

    The first bit's level holds from time 0, and the last bit's level holds after the last bit.
    """
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must lie between 0 and the unit interval {ui}")
    if start < 0:
        raise ValueError(f"start {start} is negative")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")

    levels = [high if bit else low for bit in bits] or [low]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * ui
            points += [(boundary - edge / 2, levels[index - 1]), (boundary + edge / 2, levels[index])]
    return "PWL(" + " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points) + ")"


def main():
    parser = argparse.ArgumentParser(description="print a PRBS7 PWL source value")
    parser.add_argument("--count", type=int, default=127)
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7f)
    parser.add_argument("--ui", type=float, default=62.5e-12)
    parser.add_argument("--start", type=float, default=100e-12)
    parser.add_argument("--low", type=float, default=0.0)
    parser.add_argument("--high", type=float, default=0.7)
    parser.add_argument("--edge", type=float, default=15e-12)
    parser.add_argument("--bits", action="store_true", help="print the bits instead")
    args = parser.parse_args()

    bits = prbs7(args.count, args.seed)
    if args.bits:
        print("".join(map(str, bits)))
    else:
        print(pwl(bits, args.ui, args.start, args.low, args.high, args.edge))


if __name__ == "__main__":
    main()
