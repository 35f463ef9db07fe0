"""Strand bench helpers"""
import sys
import time

from strand import measure, spice, trim

TARGETS = (2.2e9, 2.4e9, 2.6e9, 5.0e9, 5.45e9, 5.9e9)


def say(text):
    print(text, flush=True)


def figure(name, value):
    """Print one judged figure as name = number."""
    if value != value or value in (float("inf"), float("-inf")):
        raise measure.MeasureError(f"{name} is not finite")
    say(f"{name} = {value:.4f}")


def start(title):
    cond = spice.condition()
    say(f"{title} at {cond}")
    return cond, time.monotonic()


def trims(cond, targets=TARGETS, name="trim"):
    return trim.trims(cond, targets, name=name, log=say)


def finish(began):
    say(f"bench done in {time.monotonic() - began:.0f} s")


def main(body):
    """Run a bench body; any failure exits non-zero with its reason."""
    try:
        body()
    except (spice.SimulationError, trim.TrimError, measure.MeasureError, ValueError) as error:
        say(f"bench failed: {error}")
        sys.exit(1)
