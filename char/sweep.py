"""Setup, hold and tD-Q from an offset sweep, by the one definition that char/ and the tdq bench share.

A sweep moves the D edge against the clock edge and records clock-to-Q at each offset, or no clock-to-Q where Q
did not take the new value. A flip-flop's setup is the offset at which clock-to-Q has grown by 10% over its value
at the longest offset, a latch's the offset at which tD-Q has grown by 10% over its transparent value, and either
stops at the last offset that captured where Q fails first. Hold is the offset of D's return after the edge at
which Q is disturbed by 10% of VDD from the captured value."""

from dataclasses import dataclass

GROWTH = 0.10
DISTURBANCE = 0.10

FLIP_FLOP = "flip_flop"
LATCH = "latch"


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    offset: float  # D's 50% crossing before the clock edge's, s
    clock_to_q: float | None  # clock edge's 50% crossing to Q's, s; None where Q failed

    @property
    def captured(self):
        return self.clock_to_q is not None

    @property
    def tdq(self):
        return self.offset + self.clock_to_q


def longest_first(points):
    if not points:
        raise SweepError("the sweep holds no offset")
    ordered = sorted(points, key=lambda p: -p.offset)
    for a, b in zip(ordered, ordered[1:]):
        if a.offset == b.offset:
            raise SweepError(f"the sweep holds offset {a.offset:.4g} s twice")
    return ordered


def figure(point, kind):
    if kind == FLIP_FLOP:
        return point.clock_to_q
    if kind == LATCH:
        return point.tdq
    raise SweepError(f"no cell kind {kind!r}")


def crossing(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def setup(points, kind):
    """The setup offset in seconds. The longest offset must capture, and the sweep must reach the 10% growth or a
    failure, or there is no setup to give."""
    ordered = longest_first(points)
    reference = ordered[0]
    if not reference.captured:
        raise SweepError(f"Q fails at the longest offset, {reference.offset:.4g} s")
    base = figure(reference, kind)
    if base <= 0:
        raise SweepError(f"the reference {'clock-to-Q' if kind == FLIP_FLOP else 'tD-Q'} is {base:.4g} s, not positive")
    limit = (1 + GROWTH) * base
    for before, point in zip(ordered, ordered[1:]):
        if not point.captured:
            return before.offset
        value = figure(point, kind)
        if value >= limit:
            return crossing(before.offset, figure(before, kind), point.offset, value, limit)
    raise SweepError(f"neither a growth of {GROWTH:.0%} nor a failure down to offset {ordered[-1].offset:.4g} s")


def hold(returns, vdd):
    """The hold offset in seconds from (offset of D's return after the edge, largest distance of Q from the
    captured value in V) pairs. The longest offset must leave Q undisturbed."""
    if not returns:
        raise SweepError("the hold sweep holds no offset")
    ordered = sorted(returns, key=lambda r: -r[0])
    limit = DISTURBANCE * vdd
    if ordered[0][1] >= limit:
        raise SweepError(f"Q is disturbed at the longest return offset, {ordered[0][0]:.4g} s")
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if y1 >= limit:
            return crossing(x0, y0, x1, y1, limit)
    raise SweepError(f"Q is not disturbed by {DISTURBANCE:.0%} of VDD down to offset {ordered[-1][0]:.4g} s")


def tdq_minimum(points):
    """(offset, tD-Q) of the captured offset with the least tD-Q."""
    captured = [p for p in longest_first(points) if p.captured]
    if not captured:
        raise SweepError("Q fails at every offset")
    best = min(captured, key=lambda p: p.tdq)
    return best.offset, best.tdq


def failure_region(points):
    """(shortest, longest) offset at which Q fails, or None where it never fails."""
    failed = [p.offset for p in longest_first(points) if not p.captured]
    if not failed:
        return None
    return min(failed), max(failed)
