#!/usr/bin/env python3
"""Held-phase tester: the raw offset, the static term and the chopped residual in bridge volts.

From the averaged outputs <V_A> and <V_B> held in each phase (V(OUT) - VCM) and <V> chopping:

    raw       = (<V_A> - <V_B>) / (2 Gb)
    static    = ((<V_A> + <V_B>)/2) / Gb
    chopped   = <V> / Gb
    dynamic   = chopped - static

Each reading carries the phase that PHA showed during its windows; a record held in A must show
PHA high, one held in B PHA low, and the chopping one PHA toggling.

    python3 -m model.tester READINGS      (lines 'gb = 33.93' and 'STATE SHOWN OUT_V', STATE a, b, chopping)
"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

STATES = ("a", "b", "chopping")
SHOWN = {"a": "PHA high (phase A)", "b": "PHA low (phase B)", "chopping": "PHA toggling (chopping)"}


class TesterError(Exception):
    """The readings give no offset."""


@dataclass
class Reading:
    state: str      # the state the test mode asked for: a, b or chopping
    shown: str      # the state PHA showed while it was averaged
    out: float      # <V(OUT)> - VCM in volts


@dataclass
class Terms:
    raw: float
    static: float
    chopped: float

    @property
    def dynamic(self):
        return self.chopped - self.static


def terms(readings, gb):
    """The held-phase terms in bridge volts, from one reading of each state."""
    if gb is None or not math.isfinite(gb) or gb <= 0:
        raise TesterError(f"Gb = {gb} is not a positive number")
    found = {}
    for reading in readings:
        if reading.state not in STATES or reading.shown not in STATES:
            raise TesterError(f"unknown state in reading {reading}")
        if reading.state in found:
            raise TesterError(f"two readings of state {reading.state}")
        if reading.out is None or not math.isfinite(reading.out):
            raise TesterError(f"the reading of state {reading.state} is not a number")
        found[reading.state] = reading
    missing = [state for state in STATES if state not in found]
    if missing:
        raise TesterError(f"no reading of {', '.join(missing)}")

    a, b = found["a"], found["b"]
    if a.shown == "b" and b.shown == "a":
        raise TesterError("phases swapped: the record held in A shows PHA low and the one held in B shows PHA "
                          f"high, so the raw offset would read {(a.out - b.out) / (2 * gb) * 1e6:.4g} uV for "
                          f"{(b.out - a.out) / (2 * gb) * 1e6:.4g} uV, with its sign flipped")
    for reading in found.values():
        if reading.shown != reading.state:
            raise TesterError(f"the record of state {reading.state} shows {SHOWN[reading.shown]}, "
                              f"not {SHOWN[reading.state]}")

    return Terms(raw=(a.out - b.out) / (2 * gb),
                 static=(a.out + b.out) / 2 / gb,
                 chopped=found["chopping"].out / gb)


def show(result):
    for name in ("raw", "static", "chopped", "dynamic"):
        print(f"{name}_uv = {getattr(result, name) * 1e6:.6g}")


def read_readings(path):
    """gb and the readings of a readings file; a missing or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise TesterError(f"{path}: no such readings file")
    gb, readings = None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] == "gb" and len(words) == 3 and words[1] == "=":
                gb = float(words[2])
            elif len(words) == 3:
                readings.append(Reading(words[0], words[1], float(words[2])))
            else:
                raise ValueError
        except ValueError:
            raise TesterError(f"{path}:{number}: not 'gb = NUMBER' or 'STATE SHOWN OUT_V': {line.strip()}") from None
    if gb is None:
        raise TesterError(f"{path}: no gb line")
    return readings, gb


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 1
    try:
        readings, gb = read_readings(argv[0])
        show(terms(readings, gb))
    except TesterError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
