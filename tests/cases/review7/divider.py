#!/usr/bin/env python3
# ------------------------------------------------------------------
#  divider.py  Swing test against count test for dff_2 toggle
# ------------------------------------------------------------------
import math
import sys

SWING_FRACTION = 0.8
SETTLE_CYCLES = 8
COUNT_CYCLES = 16
STEPS_PER_CYCLE = 200


def waveform(misses, tau_over_period):
    """Differential output in units of the DC swing (+-0.5), sampled
    STEPS_PER_CYCLE times a clock period. misses(k) says whether the
    master misses rising edge k."""
    cycles = SETTLE_CYCLES + COUNT_CYCLES + 2
    level = 0.5
    value = 0.5
    decay = math.exp(-1.0 / (STEPS_PER_CYCLE * tau_over_period))
    samples = []
    for edge in range(cycles):
        if not misses(edge):
            level = -level
        for _ in range(STEPS_PER_CYCLE):
            value = level + (value - level) * decay
            samples.append(value)
    return samples


def window(samples):
    start = SETTLE_CYCLES * STEPS_PER_CYCLE
    return samples[start:start + COUNT_CYCLES * STEPS_PER_CYCLE]


def swing_test(samples):
    part = window(samples)
    return max(part) - min(part) >= SWING_FRACTION


def count_test(samples):
    """Every interval between successive zero crossings lies within half
    a clock period of one period, there are COUNT_CYCLES - 1 of them or
    more, and each half cycle reaches 80% of the swing."""
    part = window(samples)
    crossings = [index for index in range(1, len(part))
                 if (part[index - 1] < 0) != (part[index] < 0)]
    if len(crossings) < COUNT_CYCLES:
        return False
    for first, second in zip(crossings, crossings[1:]):
        interval = (second - first) / STEPS_PER_CYCLE
        if not 0.5 <= interval <= 1.5:
            return False
        peak = max(abs(value) for value in part[first:second])
        if peak < SWING_FRACTION / 2:
            return False
    return True


def main():
    # a correct divider reaches tanh(T / 2 tau) of its swing, 85% here
    tau = 1.0 / (2.0 * math.atanh(0.85))
    cases = [
        ("divides by two", lambda edge: False, True),
        ("misses every third edge", lambda edge: edge % 3 == 2, False),
        ("misses every other edge", lambda edge: edge % 2 == 1, False),
        ("misses every edge", lambda edge: edge > 0, False),
    ]
    failures = 0
    print(f"tau = {tau:.3f} clock periods")
    print(f"{'master':26s} {'p-p':>6s} {'swing test':>11s} {'count test':>11s}")
    for name, misses, divides in cases:
        samples = waveform(misses, tau)
        part = window(samples)
        swing = swing_test(samples)
        count = count_test(samples)
        print(f"{name:26s} {max(part) - min(part):6.3f} "
              f"{'pass' if swing else 'fail':>11s} {'pass' if count else 'fail':>11s}")
        if count != divides:
            failures += 1
    # the point of the case: a wrong ratio passes the swing test
    if not swing_test(waveform(cases[1][1], tau)):
        failures += 1
    print(f"divider: {'pass' if not failures else 'fail'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
