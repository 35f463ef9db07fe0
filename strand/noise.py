"""Strand noise figure"""
import math
from pathlib import Path

from strand import netlist, spice, trim

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
SOURCE_OHM = 100.0
FREQUENCIES = (3.1e9, 4e9, 6e9)
# the contributor run's three points, the first at the wanted frequency
SPAN_HZ = 2e6
SUM_TOLERANCE = 0.01
VECTOR_PREFIXES = ("frequency", "onoise_", "inoise_")

# .noise refers its input to one source, so vsp drives the whole EMF: esn holds
# the n side at minus the p side, which makes the EMF twice vsp and keeps both
# sides at 0 V DC as in the bench.
SOURCE = """vsp sp 0 dc 0 ac 0.5
esn sn 0 sp 0 -1"""
EMF_PER_SOURCE = 2.0


class NoiseError(RuntimeError):
    pass


def source_density():
    """The noise power density of the 100 ohm source EMF at 290 K, in V^2/Hz."""
    return 4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM


def figure_db(density):
    """The noise figure from ngspice's inoise_spectrum, the filter's own noise referred to vsp in V/sqrt(Hz)."""
    if not (math.isfinite(density) and density >= 0):
        raise NoiseError(f"input noise density {density} V/sqrt(Hz) is not a finite, positive number")
    own = (EMF_PER_SOURCE * density) ** 2
    return 10 * math.log10(1 + own / source_density())


def figures(cond, settings, frequencies=FREQUENCIES, name="noise"):
    """Noise figure in dB of each {label: (codes, sign, range)} setting at each frequency, in one ngspice run."""
    frequencies = sorted(frequencies)
    grid = trim.ac_grid(frequencies)
    lines = []
    for label, (codes, sign, range_bit) in settings.items():
        if not label.isidentifier():
            raise ValueError(f"{name}: label '{label}' is not one word")
        lines += spice.pin_levels(codes, sign, range_bit, cond.vdd)
        lines += [f"noise v(outp,outn) vsp lin {grid.count} {grid.low_hz} {grid.high_hz}", "setplot noise1"]
        printed = []
        for number, frequency in enumerate(frequencies):
            index = grid.index(frequency)
            lines += [f"let at{number} = real(frequency[{index}])", f"let in{number} = inoise_spectrum[{index}]"]
            printed += [f"$&at{number}", f"$&in{number}"]
        lines += [f"echo noise {label} {' '.join(printed)}", "destroy all"]
    text = spice.circuit(cond, source=SOURCE, noiseless=True)
    log = spice.run(cond, name, text + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")

    printed = spice.read_printed(log, "noise", 2, name)
    densities = spice.pick(printed, {label: frequencies for label in settings}, name, "noise")
    return {label: {frequency: figure_db(density) for frequency, (density,) in values.items()}
            for label, values in densities.items()}


def read_columns(path):
    """The names and first row of a wrdata file, keeping repeated names.

    A compiled device names some of its noise sources with spaces ('thermal noise 1'), so a word of the
    header that starts no vector name continues the name before it.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise NoiseError(f"{path}: no header and data row")
    names, row = [], lines[1]
    for word in lines[0]:
        if names and not word.startswith(VECTOR_PREFIXES):
            names[-1] += " " + word
        else:
            names.append(word)
    if len(names) != len(row):
        raise NoiseError(f"{path}: {len(row)} values under {len(names)} names")
    try:
        values = [float(value) for value in row]
    except ValueError:
        raise NoiseError(f"{path}: the first row is not numbers") from None
    return list(zip(names, values))


def shares(columns):
    """Each device's share of the output noise power, largest first, as (device, share, {part: share}).

    ngspice prints a built-in device's total under its own name and each noise source under the name
    and a suffix. A compiled (OSDI) device prints its total and its sources all under one name, and the
    total is the largest of them.
    """
    spectra = [value for key, value in columns if key == "onoise_spectrum"]
    if len(spectra) != 1 or not math.isfinite(spectra[0]) or spectra[0] <= 0:
        raise NoiseError("no single, positive onoise_spectrum among the columns")
    total = spectra[0] ** 2

    # gather the printed values under each name
    named = {}
    for key, value in columns:
        if key.startswith("onoise_") and key != "onoise_spectrum":
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"{key} is {value}")
            named.setdefault(key[len("onoise_"):], []).append(value)

    # split names into devices and their sources
    devices = {}
    for key, values in named.items():
        owner = next((other for other in named if key.startswith(other + "_") and "." not in key[len(other):]),
                     None)
        if owner is None:
            devices.setdefault(key, {})["total"] = max(values) ** 2 / total
        else:
            devices.setdefault(owner, {})[key[len(owner) + 1:]] = sum(value ** 2 for value in values) / total
    if not devices:
        raise NoiseError("no device noise among the columns")

    found = sum(parts["total"] for parts in devices.values())
    if abs(found - 1) > SUM_TOLERANCE:
        raise NoiseError(f"the devices' noise adds up to {found:.4f} of onoise_spectrum, not 1")
    listed = [(device, parts.pop("total"), parts) for device, parts in devices.items()]
    return sorted(listed, key=lambda item: -item[1])


def contributors(cond, setting, frequency, name="noise_contributors"):
    """The noise figure and every device's share of the output noise at one setting and frequency."""
    codes, sign, range_bit = setting
    table = cond.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    lines = spice.pin_levels(codes, sign, range_bit, cond.vdd)
    lines += [f"noise v(outp,outn) vsp lin 3 {frequency} {frequency + SPAN_HZ} 1", "setplot noise1",
              "set wr_vecnames", "set wr_singlescale", f"wrdata {table.name} all"]
    text = spice.circuit(cond, source=SOURCE, noiseless=True)
    spice.run(cond, name, text + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")

    columns = read_columns(table)
    at = [value for key, value in columns if key == "frequency"]
    if not at or abs(at[0] - frequency) > 1e-5 * frequency:
        raise NoiseError(f"{name}: the first row is not at {frequency / 1e9:g} GHz")
    density = [value for key, value in columns if key == "inoise_spectrum"]
    if len(density) != 1:
        raise NoiseError(f"{name}: no single inoise_spectrum in {table}")
    return figure_db(density[0]), shares(columns)


# noise sources of an HBT, gathered for the budget
HBT_SOURCES = {"rb": "base resistance", "rbi": "base resistance", "rbp": "parasitic base resistance",
               "re": "emitter resistance", "ic": "collector shot", "ib": "base shot",
               "rc": "collector resistance", "rci": "collector resistance"}


def roles(found):
    """The tap (or None) and part of every kit device of the filter, by path, from the netlist walk.

    Parts are told apart by their nets, so the walk serves the schematic and the extracted core alike.
    """
    def tap_of(node):
        gate, drain = netlist.GATE.search(node), netlist.DRAIN.search(node)
        return int(gate[2]) if gate else int(drain[1]) if drain else None

    resistors = [device for device in found if device.cell in ("rppd", "rsil")]
    named = {}

    # place the followers by the gate net behind their stoppers
    followers = {}
    for device in found:
        if device.cell == "npn13g2" and device.nodes[0].rsplit(".", 1)[-1] == "vcx":
            for stopper in resistors:
                if device.nodes[1] in (stopper.nodes[0], stopper.nodes[1]):
                    other = stopper.nodes[1] if stopper.nodes[0] == device.nodes[1] else stopper.nodes[0]
                    if tap_of(other) is not None and netlist.GATE.search(other):
                        named[device.path] = (tap_of(other), "follower")
                        named[stopper.path] = (tap_of(other), "stopper")
                        followers[device.nodes[2]] = tap_of(other)

    # name the pair, quad, degeneration and sinks by their nets
    pair_emitters = {}
    for device in found:
        if device.cell == "npn13g2" and device.path not in named:
            if device.nodes[1] in followers:
                named[device.path] = (followers[device.nodes[1]], "pair")
                pair_emitters[device.nodes[2]] = followers[device.nodes[1]]
            elif netlist.DRAIN.search(device.nodes[0]):
                named[device.path] = (tap_of(device.nodes[0]), "quad")
        elif device.cell.startswith("sg13_hv_nmos") and device.nodes[0] in followers:
            named[device.path] = (followers[device.nodes[0]], "follower sink")
    quad_bases = {device.nodes[1]: named[device.path][0] for device in found
                  if named.get(device.path, (None, ""))[1] == "quad"}
    for device in resistors:
        if device.path in named:
            continue
        ends = (device.nodes[0], device.nodes[1])
        if device.cell == "rsil" and any(end in pair_emitters for end in ends):
            named[device.path] = (next(pair_emitters[end] for end in ends if end in pair_emitters), "degeneration")
        elif any(end in quad_bases for end in ends):
            named[device.path] = (next(quad_bases[end] for end in ends if end in quad_bases), "quad stopper")
        elif any(end.rsplit(".", 1)[-1] in ("gtp", "gtn") for end in ends):
            named[device.path] = (None, "gate termination")
        elif any(end.rsplit(".", 1)[-1] in ("dtp", "dtn") for end in ends):
            named[device.path] = (None, "drain termination")
    for device in found:
        named.setdefault(device.path, (None, "bias, DACs and sign"))
    return named


def budget(parts, named):
    """Shares of the output noise by tap and part, largest first, as (tap, part, share, {source: share}).

    parts comes from shares(). A noise source that no kit device owns (the coils' loss) counts as the lines'.
    """
    found = {}
    for device, share, sources in parts:
        path = ".".join(device.split(".")[1:-1])
        key = named.get(path, (None, "lines"))
        total, gathered = found.get(key, (0.0, {}))
        if key[1] in ("follower", "pair", "quad"):
            for source, value in sources.items():
                group = HBT_SOURCES.get(source, "other")
                gathered[group] = gathered.get(group, 0.0) + value
        found[key] = (total + share, gathered)
    rows = [(tap, part, total, gathered) for (tap, part), (total, gathered) in found.items()]
    return sorted(rows, key=lambda row: -row[2])
