#!/usr/bin/env python3
# ------------------------------------------------------------------
#  lfsr.py  Lock-up of the 3-bit test source, both wirings
# ------------------------------------------------------------------
import sys


def bits(state):
    return [(state >> index) & 1 for index in range(3)]


def pack(values):
    return sum(value << index for index, value in enumerate(values))


def shift(source):
    # x^3 + x^2 + 1: q0 takes q1 ^ q2, q1 takes q0, q2 takes q1
    s0, s1, s2 = bits(source)
    return pack([s1 ^ s2, s0, s1])


def step(state, data, test, fed_from_mux):
    mux = state if test else data
    return shift(mux if fed_from_mux else state)


def orbit(state, fed_from_mux):
    seen = []
    while state not in seen:
        seen.append(state)
        state = step(state, 0, True, fed_from_mux)
    return seen


def main():
    failures = []

    # test mode, either wiring: 000 maps to itself
    for fed_from_mux in (False, True):
        if step(0, 0, True, fed_from_mux) != 0:
            failures.append(f"000 is no fixed point (fed_from_mux={fed_from_mux})")

    # flip-flop fed: data mode never changes the register
    stuck = all(step(0, data, False, False) == 0 for data in range(8))
    print(f"flip-flop fed, 000 after any data clock: {'000' if stuck else 'left'}")
    if not stuck:
        failures.append("flip-flop fed register left 000")

    # mux fed: one data clock gives shift(data), nonzero for every nonzero data
    print("mux fed, one data clock from 000:")
    print("  data  next  test-mode orbit")
    for data in range(8):
        seeded = step(0, data, False, True)
        cycle = orbit(seeded, True)
        print(f"  {data:03b}   {seeded:03b}   {' '.join(f'{s:03b}' for s in cycle)}")
        if data and (seeded == 0 or len(cycle) != 7 or 0 in cycle):
            failures.append(f"data {data:03b} does not seed the 7-state cycle")
        if not data and seeded != 0:
            failures.append("data 000 seeded a nonzero state")

    # the seed does not depend on the state held before the data clock
    for state in range(8):
        for data in range(8):
            if step(state, data, False, True) != shift(data):
                failures.append(f"seed depends on state {state:03b}")

    for failure in failures:
        print("FAIL", failure)
    print(f"lfsr: {'pass' if not failures else 'fail'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
