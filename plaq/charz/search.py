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


def decide(check, items, passing, failing, steps, title, absent_is_limit=False):
    """{item: {"limit": value, "end": bool}} of a batch, by check(items, times) -> verdicts.

    The passing end is the most restrictive time of the window and the failing end the most permissive.
    A needed rail that fails at the passing end never brackets a limit, which stops the search. A rail
    that holds at the permissive end publishes that end, which is safe. A rail whose absence leaves the
    datum latched sets no limit, except a hold rail, which may then return at any time, so the earliest
    return tried stands as its limit.
    """
    entries = {}
    deciding = []
    for item, passed in zip(items, check(items, [None] * len(items))):
        if passed and absent_is_limit:
            entries[item] = {"limit": failing, "end": True}
        elif passed:
            entries[item] = {"absent": "the slice holds the datum with this rail absent"}
        else:
            deciding.append(item)
    if not deciding:
        return entries

    for item, passed in zip(deciding, check(deciding, [passing] * len(deciding))):
        if not passed:
            raise CharzError(f"{title(item)}: the slice loses the datum even at the restrictive end of the window, {passing:.4g} ns")

    bounded = []
    for item, passed in zip(deciding, check(deciding, [failing] * len(deciding))):
        if passed:
            entries[item] = {"limit": failing, "end": True}
        else:
            bounded.append(item)
    if bounded:
        limits = bisect_many(lambda times: check(bounded, times), [passing] * len(bounded), [failing] * len(bounded), steps,
                             [title(item) for item in bounded], bracketed=True)
        entries.update({item: {"limit": limit, "end": False} for item, limit in zip(bounded, limits)})
    return {item: entries[item] for item in items}


def pick_constraint(entries):
    """(value, side state, note) of the most restrictive needed side state, or (None, None, note) where none sets one."""
    candidates = [(label, entry["limit"], entry) for label, entry in entries.items() if "limit" in entry]
    chosen = worst(candidates)
    if chosen is None:
        return None, None, "no side state sets this constraint" if not entries else "every side state holds with this rail absent"
    label, value, entry = chosen
    if entry.get("floor"):
        return value, label, f"{label} holds with its datum leaving at the end of the PC rise, the earliest hold published"
    if entry["end"]:
        return value, label, f"{label} holds at the permissive end of the window, which is published"
    return value, label, None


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


def seeded(check, items, windows, full, title, resolution):
    """{item: {"limit", "end", "widened"}} of a batch whose limits are searched from windows around seeds.

    windows[item] is (passing, failing, known): the ends of the first window and whether its failing end
    is already known to lose the datum. full is the (passing, failing) pair of the whole window, and a
    search ends once its bracket is no wider than resolution(passing end). A window that does not bracket
    its limit widens toward the side where it failed to, doubling each time, and only the ends of the
    whole window publish an end or stop the search.
    """
    top, bottom = full
    state = {}
    for item in items:
        passing, failing, known = windows[item]
        passing, failing = min(passing, top), max(failing, bottom)
        if not failing < passing:
            raise CharzError(f"{title(item)}: the window {failing:.4g} to {passing:.4g} ns cannot be searched")
        state[item] = {"passing": passing, "failing": failing, "width": passing - failing,
                       "stage": "passing", "known": known, "widened": 0}

    # bracket: the passing end must hold and the failing end must lose the datum
    while True:
        for entry in state.values():
            if entry["stage"] == "failing" and entry["known"]:
                entry["stage"] = "bracketed"
        asking = [item for item in items if state[item]["stage"] in ("passing", "failing")]
        if not asking:
            break
        times = [state[item][state[item]["stage"]] for item in asking]
        for item, time, passed in zip(asking, times, check(asking, times)):
            entry = state[item]
            if entry["stage"] == "passing" and passed:
                entry["stage"] = "failing"
            elif entry["stage"] == "passing":
                if time >= top:
                    raise CharzError(f"{title(item)}: the slice loses the datum even at the restrictive end of the window, {top:.4g} ns")
                entry["failing"], entry["known"] = time, True
                entry["width"] *= 2
                entry["passing"] = min(time + entry["width"], top)
                entry["widened"] += 1
            elif not passed:
                entry["stage"] = "bracketed"
            elif time <= bottom:
                entry["stage"] = "end"
            else:
                entry["passing"] = time
                entry["width"] *= 2
                entry["failing"] = max(time - entry["width"], bottom)
                entry["widened"] += 1

    # bisect each bracket to the resolution of its value
    while True:
        narrowing = [item for item in items if state[item]["stage"] == "bracketed"
                     and state[item]["passing"] - state[item]["failing"] > resolution(state[item]["passing"])]
        if not narrowing:
            break
        middles = [(state[item]["passing"] + state[item]["failing"]) / 2 for item in narrowing]
        for item, middle, passed in zip(narrowing, middles, check(narrowing, middles)):
            state[item]["passing" if passed else "failing"] = middle

    results = {}
    for item in items:
        entry = state[item]
        if entry["stage"] == "end":
            results[item] = {"limit": bottom, "end": True, "widened": entry["widened"]}
        else:
            results[item] = {"limit": entry["passing"], "end": False, "widened": entry["widened"]}
    return results
