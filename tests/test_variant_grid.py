"""Every primitive drawn through the PCell code path over a fixed grid of widths, gate lengths and stacks.

The points run in two worker processes (tests/cases/pcells/draw_point.py), because the C API takes no limit on its
own run time. A point that does not answer within TIMEOUT seconds ends its worker and fails. Each point inside the
stated ranges must draw, and a point outside them must be refused with the range message."""

import json
import os
import selectors
import subprocess
import sys
import time

import pytest

from conftest import ROOT
from bosk import core, primitives, template

WORKER = ROOT / "tests" / "cases" / "pcells" / "draw_point.py"
WORKERS = 2
TIMEOUT = 10.0

KINDS = ["inv", "clkinv", "tristack", "tgate", "keeper"]
LENGTHS = ["0.13u", "0.15u", "0.2u", "0.3u", "0.305u", "0.5u", "0.545u", "0.55u", "0.585u", "0.85u", "0.895u", "1u",
           "2u"]
STACKS = ["1", "2", "3", "4"]

TEMPLATE = template.load()
LIMITS = primitives.Limits(TEMPLATE)


def widths(kind):
    least, widest = LIMITS.width[kind]
    return [f"{least}n", "0.42u", f"{widest}n", f"{widest + 5}n", "2.375u", "5u"]


# wn takes the NMOS value and wp the PMOS value at the same index
WIDTHS = list(zip(widths(core.NMOS), widths(core.PMOS)))

# The full product (1560 points) takes about 50 s of core time, or 24 s on two workers, nearly as long as the rest
# of the suite. We run a subset chosen by this rule. The full gate length by stack product is run at the two ends of
# the single-finger range (the least width and the widest single finger), and every width is run at the shortest, a
# middle and the longest gate length (0.13, 0.55 and 2.0 um) with stacks 1 and 4.
FULL_PRODUCT_WIDTHS = [0, 2]
# make test-grid-full runs the whole product instead
if os.environ.get("BOSK_GRID") == "full":
    FULL_PRODUCT_WIDTHS = list(range(len(WIDTHS)))
EVERY_WIDTH_LENGTHS = ["0.13u", "0.55u", "2u"]
EVERY_WIDTH_STACKS = ["1", "4"]


def grid():
    points = []
    for kind in KINDS:
        for index, (wn, wp) in enumerate(WIDTHS):
            for l in LENGTHS:
                for stack in STACKS:
                    full = index in FULL_PRODUCT_WIDTHS
                    sampled = l in EVERY_WIDTH_LENGTHS and stack in EVERY_WIDTH_STACKS
                    if full or sampled:
                        points.append((kind, wn, wp, l, stack, ""))
    return points


# The failing cases reported by users, each as its own point. The issue does not say which widths clkinv and
# tristack had at 0.585 and 0.85 um, so both the narrow inverter's widths and the defaults are run.
OLD_POINTS = (
    [(kind, "0.74u", "1.12u", "1u", "2", "") for kind in ("inv", "clkinv", "tristack")]
    + [("inv", "0.74u", "1.12u", l, "1", "") for l in ("0.895u", "0.9u")]
    + [("inv", "0.38u", "0.3u", l, "1", "") for l in ("0.545u", "0.55u", "0.585u", "0.85u")]
    + [(kind, wn, wp, l, "2", "") for kind in ("clkinv", "tristack") for wn, wp in (("0.38u", "0.3u"), ("0.74u", "1.12u"))
       for l in ("0.585u", "0.85u")]
    + [("tristack", "0.74u", "1.12u", "0.5u", stack, "") for stack in STACKS]
    + [("clkinv", "0.74u", "1.12u", l, "2", "") for l in ("0.545u", "0.55u")]
    + [("inv", f"{wn}n", "1.12u", "0.13u", "1", "") for wn in [875] + list(range(300, 371, 5))]
)


def point_id(point):
    kind, wn, wp, l, stack, fingers = point
    return f"{kind}-wn{wn}-wp{wp}-l{l}-s{stack}" + (f"-f{fingers}" if fingers else "")


class Worker:
    def __init__(self):
        self.process = subprocess.Popen([sys.executable, str(WORKER)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        cwd=ROOT)
        self.buffer = b""
        self.point = None
        self.started = 0.0

    def send(self, point):
        self.point, self.started = point, time.monotonic()
        self.process.stdin.write((json.dumps(point) + "\n").encode())
        self.process.stdin.flush()

    def answer(self):
        """The answer once a whole line has arrived, else None. A worker that has ended answers with its exit code."""
        data = os.read(self.process.stdout.fileno(), 65536)
        if not data:
            code = self.process.wait()
            return {"status": "error", "message": f"worker ended with exit code {code}"}
        self.buffer += data
        if b"\n" not in self.buffer:
            return None
        line, self.buffer = self.buffer.split(b"\n", 1)
        return json.loads(line)

    def stop(self):
        self.process.kill()
        self.process.wait()


def run(points):
    """Outcome of every point. A point past TIMEOUT ends its worker, and a new worker takes the next point."""
    pending, outcomes = list(points), {}
    selector = selectors.DefaultSelector()
    workers = []

    def start():
        worker = Worker()
        selector.register(worker.process.stdout, selectors.EVENT_READ, worker)
        workers.append(worker)
        return worker

    def retire(worker):
        selector.unregister(worker.process.stdout)
        workers.remove(worker)
        worker.stop()

    for _ in range(min(WORKERS, len(pending))):
        start().send(pending.pop(0))
    try:
        while workers:
            now = time.monotonic()
            wait = min(worker.started + TIMEOUT for worker in workers) - now
            for key, _ in selector.select(max(wait, 0.0)):
                worker = key.data
                answer = worker.answer()
                if answer is None:
                    continue
                outcomes[worker.point] = answer
                if answer["status"] == "error" and answer["message"].startswith("worker ended"):
                    retire(worker)
                    if pending:
                        start().send(pending.pop(0))
                elif pending:
                    worker.send(pending.pop(0))
                else:
                    retire(worker)
            for worker in list(workers):
                if time.monotonic() - worker.started > TIMEOUT:
                    outcomes[worker.point] = {"status": "timeout", "message": f"no answer within {TIMEOUT:.0f} s"}
                    retire(worker)
                    if pending:
                        start().send(pending.pop(0))
    finally:
        for worker in list(workers):
            retire(worker)
    return outcomes


def nanometres(text):
    """The grid's own strings, "300n" or "0.42u", in nm."""
    scale = {"n": 1, "u": 1000}[text[-1]]
    return round(float(text[:-1]) * scale)


def inside(point):
    """Whether a point lies in the stated ranges, worked out here from the core's limits."""
    _, wn, wp, l, stack, _ = point
    (n_least, n_finger), (p_least, p_finger) = (core.width_limits(TEMPLATE, kind) for kind in (core.NMOS, core.PMOS))
    return (n_least <= nanometres(wn) <= 8 * n_finger and p_least <= nanometres(wp) <= 8 * p_finger
            and core.rule("Gat_a") <= nanometres(l) <= 2000 and 1 <= int(stack) <= 4)


@pytest.fixture(scope="module")
def outcomes():
    return run(list(dict.fromkeys(grid() + OLD_POINTS)))


def check(point, outcomes):
    outcome = outcomes.get(point)
    assert outcome is not None, f"{point_id(point)} has no outcome"
    message = outcome.get("message", "")
    if inside(point):
        assert outcome["status"] == "drawn", f"{outcome['status']}: {message}"
    else:
        assert outcome["status"] == "refused", f"{outcome['status']}: {message}"
        assert message.startswith("parameter "), message


def test_grid_is_the_stated_subset():
    points = grid()
    assert len(points) == len(set(points))
    if os.environ.get("BOSK_GRID") == "full":
        assert len(points) == len(KINDS) * len(WIDTHS) * len(LENGTHS) * len(STACKS)
    else:
        assert len(points) == len(KINDS) * (2 * len(LENGTHS) * len(STACKS) + 4 * 3 * 2)


@pytest.mark.parametrize("point", grid(), ids=point_id)
def test_grid_point(point, outcomes):
    check(point, outcomes)


@pytest.mark.parametrize("point", OLD_POINTS, ids=point_id)
def test_old_failing_point(point, outcomes):
    check(point, outcomes)


def test_points_past_the_range_are_refused_with_the_range_message():
    wide, long = ("inv", "6965n", "1.12u", "0.13u", "1", ""), ("inv", "0.74u", "1.12u", "2005n", "1", "")
    outcome = run([wide, long])
    assert not inside(wide) and not inside(long)
    assert outcome[wide]["status"] == outcome[long]["status"] == "refused"
    assert outcome[wide]["message"] == "parameter wn: 6.965 um is above the greatest width 6.96 um (8 fingers of 0.87 um)"
    assert outcome[long]["message"] == "parameter l: 2.005 um is above the longest gate length 2.00 um"


def test_worker_that_does_not_answer_fails_its_point(monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "TIMEOUT", 0.0)
    point = ("inv", "0.74u", "1.12u", "0.13u", "1", "")
    assert run([point])[point] == {"status": "timeout", "message": "no answer within 0 s"}
