from dataclasses import dataclass

MIN_QUARTER = 10.0
ARRIVAL = 2.0
RISE_SPAN = 0.6
FALL_SPAN = 0.2


def rise_ramp(slew):
    return slew / RISE_SPAN


def fall_ramp(slew):
    return slew / FALL_SPAN


class Wave:
    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def ramp(self, start, duration, level):
        last_time, last_level = self.points[-1]
        if start < last_time - 1e-6:
            raise ValueError(f"wave steps back in time: {start} ns after {last_time} ns")
        if start > last_time + 1e-6:
            self.points.append((start, last_level))
        self.points.append((max(start, last_time) + max(duration, 1e-3), level))
        return self

    def pwl(self):
        return "[ " + " ".join(f"{time:.6f}n {level:.6f}" for time, level in self.points) + " ]"


@dataclass(frozen=True)
class Clock:
    """Two cycles of a power clock. The first cycle may be a short preamble (its own wait and hold), which
    only has to leave the previous datum's state: its rails latched, released and the old high rail recovered."""

    slew: float
    fall_slew: float = None
    quarter_floor: float = MIN_QUARTER
    first_wait: float = None
    first_hold: float = None

    @property
    def ramp(self):
        return rise_ramp(self.slew)

    @property
    def quarter(self):
        return max(self.ramp, self.quarter_floor)

    @property
    def period(self):
        return 2 * self.quarter + 2 * self.ramp

    def wait(self, cycle):
        return self.quarter if cycle or self.first_wait is None else self.first_wait

    def high(self, cycle):
        return self.quarter if cycle or self.first_hold is None else self.first_hold

    def begin(self, cycle):
        """The start of the cycle's wait."""
        if cycle == 0:
            return 0.0
        return self.wait(0) + self.high(0) + 2 * self.ramp + (cycle - 1) * self.period

    def release(self, cycle):
        """Where the previous phase's PC falls, a quarter period after this one rises."""
        return self.rise(cycle) + (self.ramp + self.high(cycle)) / 2

    def rise(self, cycle):
        return self.begin(cycle) + self.wait(cycle)

    def middle(self, cycle):
        return self.rise(cycle) + self.ramp / 2

    def hold(self, cycle):
        return self.rise(cycle) + self.ramp

    def mid_hold(self, cycle):
        return self.hold(cycle) + self.quarter / 2

    def fall(self, cycle):
        return self.hold(cycle) + self.high(cycle)

    @property
    def last_ramp(self):
        return fall_ramp(self.fall_slew) if self.fall_slew is not None else self.ramp

    def low(self):
        return self.fall(1) + self.last_ramp

    def wave(self, supply, cycles=(0, 1)):
        wave = Wave()
        for cycle in cycles:
            wave.ramp(self.rise(cycle), self.ramp, supply)
            down = self.last_ramp if cycle == 1 else self.ramp
            wave.ramp(self.fall(cycle), down, 0.0)
        return wave
