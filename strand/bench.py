"""Strand bench helpers"""
import sys
import time

from strand import measure, model, spice, tone, trim

TARGETS = (2.2e9, 2.4e9, 2.6e9, 5.0e9, 5.45e9, 5.9e9)
IN_BAND_TARGETS = (2.8e9, 3.5e9, 4.5e9)

# code table targets and columns
TABLE_STEP_MHZ = 50
TABLE_TARGETS = tuple(mhz * 1e6 for mhz in range(round(trim.REACH_HZ[0] / 1e6), round(trim.REACH_HZ[1] / 1e6) + 1,
                                                  TABLE_STEP_MHZ))
TABLE_COLUMNS = ("target_ghz", "c0", "c1", "c2", "s1", "range", "notch_ghz", "error_mhz", "depth_db",
                 "gain_4ghz_db", "s11_db", "cancel_db", "width_mhz")

# linearity record tones and columns
RECORD_LEVELS_V = (0.01, 0.02, 0.03, 0.05, 0.07, 0.1)
RECORD_FREQUENCIES_HZ = (2.2e9, 2.6e9, 5.0e9, 5.45e9, 5.9e9)
RECORDS = (tuple(("level", level, tone.TONE_HZ) for level in RECORD_LEVELS_V) +
           tuple(("frequency", tone.TONE_V, frequency) for frequency in RECORD_FREQUENCIES_HZ))
RECORD_COLUMNS = ("record", "tone_mv", "tone_ghz", "c0", "c1", "c2", "s1", "range", "rejection_db", "harmonic_db",
                  "error")

# receiver figure columns
RECEIVER_COLUMNS = ("figure", "setting", "codes", "level_mv", "value", "error")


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


def trims(cond, targets=TARGETS, name="trim", refine=True):
    return trim.trims(cond, targets, name=name, log=say, refine=refine)


def worst_notch(results):
    """The worst notch depth, frequency error, 4 GHz gain and S11 of {target: Trim}, each a value."""
    picks = {"depth_db": ("min", lambda result: result.notch["depth_db"]),
             "error_mhz": ("max", lambda result: abs(result.notch["freq_error_hz"]) / 1e6),
             "gain_4ghz_db": ("min", lambda result: result.notch["gain_ref_db"]),
             "s11_db": ("max", lambda result: result.s11_db)}
    return {name: measure.worst({f"{target:g}": value(result) for target, result in results.items()}, pick)[1]
            for name, (pick, value) in picks.items()}


def finish(began):
    say(f"bench done in {time.monotonic() - began:.0f} s")


def main(body):
    """Run a bench body; any failure exits non-zero with its reason."""
    try:
        body()
    except (spice.SimulationError, trim.TrimError, measure.MeasureError, model.ModelError, ValueError) as error:
        say(f"bench failed: {error}")
        sys.exit(1)
