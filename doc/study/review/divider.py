#!/usr/bin/env python3
# ------------------------------------------------------------------
#  divider.py  Toggle tests of a divide-by-two, behavioural model
# ------------------------------------------------------------------
import math
import sys

SWING_FRACTION = 0.8
SETTLE_CYCLES = 8
COUNT_CYCLES = 16
STEPS_PER_CYCLE = 200
LAG_SPREAD = 0.1

# A correct divider reaches tanh(T / 2 tau) of its swing, 85% here.
TAU = 1.0 / (2.0 * math.atanh(0.85))


# ---- waveforms ----------------------------------------------------
# Differential output in units of the DC swing (+-0.5), sampled
# STEPS_PER_CYCLE times a clock period, with clock edges at the start
# of each period.

def settle(flips, cycles):
    decay = math.exp(-1.0 / (STEPS_PER_CYCLE * TAU))
    level = 0.5
    value = 0.5
    samples = []
    for step in range(cycles * STEPS_PER_CYCLE):
        if step in flips:
            level = -level
        value = level + (value - level) * decay
        samples.append(value)
    return samples


def divider(misses):
    cycles = SETTLE_CYCLES + COUNT_CYCLES + 2
    flips = {edge * STEPS_PER_CYCLE for edge in range(cycles) if not misses(edge)}
    return settle(flips, cycles)


def free_running(first, second):
    cycles = SETTLE_CYCLES + COUNT_CYCLES + 2
    flips = set()
    time = 0.0
    halves = [first, second]
    while time < cycles:
        flips.add(int(round(time * STEPS_PER_CYCLE)))
        time += halves[len(flips) % 2]
    return settle(flips, cycles)


def window(samples):
    start = SETTLE_CYCLES * STEPS_PER_CYCLE
    return samples[start:start + COUNT_CYCLES * STEPS_PER_CYCLE]


def crossings(part):
    return [index for index in range(1, len(part))
            if (part[index - 1] < 0) != (part[index] < 0)]


def reaches_swing(part, found):
    for first, second in zip(found, found[1:]):
        if max(abs(value) for value in part[first:second]) < SWING_FRACTION / 2:
            return False
    return True


# ---- tests --------------------------------------------------------

def swing_test(samples):
    part = window(samples)
    return max(part) - min(part) >= SWING_FRACTION


def loose_count(samples):
    part = window(samples)
    found = crossings(part)
    if len(found) < COUNT_CYCLES:
        return False
    for first, second in zip(found, found[1:]):
        if not 0.5 <= (second - first) / STEPS_PER_CYCLE <= 1.5:
            return False
    return reaches_swing(part, found)


def strict_count(samples):
    part = window(samples)
    found = crossings(part)
    periods = [index // STEPS_PER_CYCLE for index in found]
    if periods != list(range(COUNT_CYCLES)):
        return False
    lags = [(index % STEPS_PER_CYCLE) / STEPS_PER_CYCLE for index in found]
    if max(lags) - min(lags) > LAG_SPREAD:
        return False
    return reaches_swing(part, found)


def main():
    cases = [
        ("divides by two", divider(lambda edge: False), (True, True, True)),
        ("misses every third edge", divider(lambda edge: edge % 3 == 2), (True, False, False)),
        ("misses every other edge", divider(lambda edge: edge % 2 == 1), (True, False, False)),
        ("misses every edge", divider(lambda edge: edge > 0), (False, False, False)),
        ("runs free, 0.90 T and 0.95 T", free_running(0.90, 0.95), (True, True, False)),
    ]
    tests = (swing_test, loose_count, strict_count)
    failures = 0
    print(f"tau = {TAU:.3f} clock periods")
    print(f"{'output':30s} {'p-p':>6s} {'swing':>6s} {'loose':>6s} {'strict':>6s}")
    for name, samples, expected in cases:
        part = window(samples)
        verdicts = tuple(test(samples) for test in tests)
        words = ["pass" if verdict else "fail" for verdict in verdicts]
        print(f"{name:30s} {max(part) - min(part):6.3f} {words[0]:>6s} {words[1]:>6s} {words[2]:>6s}")
        if verdicts != expected:
            print(f"FAIL {name}: expected {expected}, got {verdicts}")
            failures += 1
    print(f"divider: {'pass' if not failures else 'fail'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
