"""Reading and measuring the files that the bench decks write, shared by the post scripts of the benches.

Each post script puts this folder on sys.path and imports the module. Every refusal here is a WaveformError, which
the scripts name as their own error, so that a script prints it behind its own prefix and exits with 1.
"""

import math
import os
from pathlib import Path


class WaveformError(Exception):
    pass


# input files

def input_path(given, name, kind):
    """The file named on the command line, or else the file of that name in signoff's run folder."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    raise WaveformError(f"no {kind} file given and SIGNOFF_DIR is not set")


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise WaveformError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{where}: {word!r} is not a finite number")
    return value


# wrdata blocks

def is_header(names):
    """Whether the words name distinct columns, time first, as wrdata writes them with wr_singlescale and
    wr_vecnames."""
    return bool(names) and names[0] == "time" and len(set(names)) == len(names)


def read_rows(path, names, rows):
    """{column name: values} of the rows below a header, each row given as (line number, text)."""
    columns = [[] for _ in names]
    for line_number, text in rows:
        words = text.split()
        if len(words) != len(names):
            raise WaveformError(f"{path} line {line_number}: {len(words)} values for {len(names)} columns")
        for values, word in zip(columns, words):
            values.append(number(word, f"{path} line {line_number}"))
    return dict(zip(names, columns))


def check_times(path, rows, times):
    """Refuses a time that does not rise strictly from the row before."""
    for (line_number, _), before, after in zip(rows[1:], times, times[1:]):
        if after <= before:
            raise WaveformError(f"{path} line {line_number}: time {after:g} does not follow {before:g}")


# measures

def column(waves, name, holder="the waveforms hold"):
    if name not in waves:
        raise WaveformError(f"{holder} no column {name}")
    return waves[name]


def value_at(times, values, time, span="the run"):
    """The value at a time, linearly interpolated between the samples around it."""
    if not times[0] <= time <= times[-1]:
        raise WaveformError(f"{time * 1e9:.4f} ns lies outside {span}")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, rising):
    """Times at which the waveform passes the level in the given direction, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        passed = before < level <= after if rising else before > level >= after
        if passed:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def supply(levels):
    """vdd from the samples of the supply node, which must hold one positive level within 1%."""
    vdd = levels[0]
    if vdd <= 0 or max(levels) - min(levels) > 0.01 * vdd:
        raise WaveformError(f"the supply is not a constant positive level ({min(levels):g} V to {max(levels):g} V)")
    return vdd


# figures

def rounded_up(value, places):
    """The value rounded up to the given decimal places. A value that lies on a step within 1e-6 of the last place,
    such as a sum with a floating-point error, stays on it."""
    return math.ceil(value * 10**places - 1e-6) / 10**places
