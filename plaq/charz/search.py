import math

from plaq.charz.session import CharzError


def steps_for(span, resolution):
    if span <= 0 or resolution <= 0:
        raise CharzError(f"bisection over {span} ns at {resolution} ns cannot run")
    return max(1, math.ceil(math.log2(span / resolution)))


def bisect_many(check, passing, failing, steps, names=None, bracketed=False):
    names = names or [str(index) for index in range(len(passing))]
    passing, failing = list(passing), list(failing)
    if not bracketed:
        bracket(check, passing, failing, names)

    for _ in range(steps):
        middles = [(good + bad) / 2 for good, bad in zip(passing, failing)]
        for index, passed in enumerate(check(middles)):
            if passed:
                passing[index] = middles[index]
            else:
                failing[index] = middles[index]
    return passing


def bracket(check, passing, failing, names):
    ends = check(passing)
    for name, passed, point in zip(names, ends, passing):
        if not passed:
            raise CharzError(f"bisection of {name} does not bracket: it fails at its passing end {point:.4g} ns")
    ends = check(failing)
    for name, passed, point in zip(names, ends, failing):
        if passed:
            raise CharzError(f"bisection of {name} does not bracket: it passes at its failing end {point:.4g} ns")


def bisect(check, passing, failing, steps, name="limit"):
    return bisect_many(lambda points: [check(point) for point in points], [passing], [failing], steps, [name])[0]


def worst(candidates, smallest=False):
    # the first candidate wins a tie
    chosen = None
    for candidate in candidates:
        value = candidate[1]
        if value is None:
            continue
        if math.isnan(value):
            raise CharzError(f"side state {candidate[0]} gave NaN")
        if chosen is None or (value < chosen[1] if smallest else value > chosen[1]):
            chosen = candidate
    return chosen
