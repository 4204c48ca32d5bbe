"""Where the converter ends each count window, from the latest crossing of its gain calibration."""

import math
from dataclasses import dataclass

SIGMAS = 3.0


class WindowError(RuntimeError):
    pass


def raw_count(seconds, clock_hz):
    """Clock counts from the fall of rst to a crossing, as the counter holds them (rounded up)."""
    for name, value in (("time", seconds), ("clock", clock_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WindowError(f"{name} = {value!r} is not a finite number")
    if seconds <= 0 or clock_hz <= 0:
        raise WindowError(f"a crossing {seconds!r} s after the fall of rst at {clock_hz!r} Hz gives no count")
    return math.ceil(seconds * clock_hz)


@dataclass(frozen=True)
class Window:
    """vstart, test input and top in V; cap is the whole window in counts. Every window that ends at the
    calibrated count carries the ramp past top at the slope of its calibration."""

    vstart: float
    test_input: float
    top: float
    cap: int
    clock_hz: float

    def __post_init__(self):
        if not self.vstart < self.test_input < self.top:
            raise WindowError(f"vstart {self.vstart:g} V, test input {self.test_input:g} V and window top "
                              f"{self.top:g} V must rise in that order")
        if isinstance(self.cap, bool) or not isinstance(self.cap, int) or self.cap < 1:
            raise WindowError(f"a whole window of {self.cap!r} counts is not a positive whole number")

    @property
    def ratio(self):
        return (self.top - self.vstart) / (self.test_input - self.vstart)

    def end_count(self, counts):
        """The count at which later windows end, from the raw counts of every channel in one calibration."""
        counts = list(counts)
        if not counts:
            raise WindowError("the calibration gave no count")
        for count in counts:
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise WindowError(f"a raw count of {count!r} is not a positive whole number")
        latest = max(counts)
        if latest > self.cap:
            raise WindowError(f"a channel crossed the test input at count {latest}, past the whole window of "
                              f"{self.cap}")
        return min(self.cap, math.ceil(latest * self.ratio))

    def end_level(self, latest_level, slowest, fastest):
        """Highest level (V) at which a calibrated window ends, for a latest calibration crossing at
        latest_level and slopes (V/s) from slowest to fastest, with a count of each rounding at the fastest."""
        if not math.isfinite(latest_level) or latest_level < self.test_input:
            raise WindowError(f"latest crossing {latest_level!r} V lies below the test input "
                              f"({self.test_input:g} V)")
        if not 0 < slowest <= fastest:
            raise WindowError(f"slopes {slowest!r} and {fastest!r} V/s must be positive and in that order")
        ended = self.vstart + (latest_level - self.vstart) * self.ratio
        capped = self.vstart + slowest * self.cap / self.clock_hz
        return max(ended, capped) + 2 * fastest / self.clock_hz

    def control_lines(self, crossed, origin, latest="latest", end="window_end"):
        """ngspice control lines that compute the raw count of a crossing at the vector `crossed` (s), counted
        from `origin` (s), and from it the count at which later windows end, as vectors `latest` and `end`."""
        return [f"let {latest} = ceil(({crossed} - {origin!r}) * {self.clock_hz!r})",
                f"let {end} = ceil({latest} * ({self.top!r} - {self.vstart!r}) / ({self.test_input!r} - "
                f"{self.vstart!r}))",
                f"if {end} > {self.cap}",
                f"  let {end} = {self.cap}",
                "end"]


def of(design):
    ramp = design.ramp
    return Window(vstart=ramp.vstart, test_input=design.load.test_input,
                  top=ramp.span_high + design.margins.window_end_mv / 1e3, cap=ramp.window_counts,
                  clock_hz=design.clock_hz)


def latest_level(test_input, sigma):
    """The latest level at which a channel sees the ramp cross the test input, three sigma of offset above."""
    if not math.isfinite(sigma) or sigma < 0:
        raise WindowError(f"offset sigma {sigma!r} V must be a finite, non-negative number")
    return test_input + SIGMAS * sigma
