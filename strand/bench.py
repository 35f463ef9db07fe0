"""Strand bench helpers"""
import dataclasses
import sys
import time

from strand import measure, model, spice, tone, trim

TARGETS = (2.2e9, 2.4e9, 2.6e9, 5.0e9, 5.45e9, 5.9e9)

# code table targets and columns
TABLE_STEP_MHZ = 50
TABLE_TARGETS = tuple(mhz * 1e6 for low, high in trim.RANGES_HZ
                      for mhz in range(round(low / 1e6), round(high / 1e6) + 1, TABLE_STEP_MHZ))
TABLE_COLUMNS = ("target_ghz", "c0", "c1", "c2", "s1", "range", "notch_ghz", "error_mhz", "depth_db",
                 "gain_4ghz_db", "s11_db")

# linearity record tones and columns
RECORD_LEVELS_V = (0.01, 0.02, 0.03, 0.05, 0.07, 0.1)
RECORD_FREQUENCIES_HZ = (2.2e9, 2.6e9, 5.0e9, 5.45e9, 5.9e9)
RECORDS = (tuple(("level", level, tone.TONE_HZ) for level in RECORD_LEVELS_V) +
           tuple(("frequency", tone.TONE_V, frequency) for frequency in RECORD_FREQUENCIES_HZ))
RECORD_COLUMNS = ("record", "tone_mv", "tone_ghz", "c0", "c1", "c2", "s1", "range", "rejection_db", "harmonic_db",
                  "error")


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


def started(cond, name="operating", setting=((63, 63, 63), 0, 0), wired=False):
    """The condition whose decks start every node of the filter from its operating level at one setting.

    The gmin stepping from zero takes most of each AC and transient run. A nodeset only moves the starting
    point, so every operating point still converges to its own levels within the Newton tolerance.
    """
    codes, sign, range_bit = setting
    found = cond.folder / f"{name}.txt"
    found.unlink(missing_ok=True)
    lines = spice.pin_levels(codes, sign, range_bit, cond.vdd) + ["op", f"print all > {name}.txt"]
    spice.run(cond, name, spice.circuit(cond, wired=wired) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")

    # keep the filter's own nodes, not the bench pins or the device-internal nodes (#)
    levels = []
    for line in found.read_text().splitlines():
        node, _, value = line.partition(" = ")
        node = node.strip()
        if node.startswith("xdut.") and "#" not in node:
            levels.append(f".nodeset v({node})={float(value):.10g}")
    if not levels:
        raise spice.SimulationError(f"{name}: ngspice printed no node level of the filter")
    nodesets = cond.folder / f"{name}_levels.spice"
    nodesets.write_text("\n".join(levels) + "\n")
    return dataclasses.replace(cond, includes=cond.includes + (nodesets,))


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
