"""Strand ngspice runs"""
import dataclasses
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
# cells of the netlist that a bench is handed, and the levels that the decks add
LEAVES = ("strand_tap", "strand_core", "strand_dac", "strand_dac_centre", "strand_dac_switch", "strand_bias",
          "strand_sign")
PARENTS = ("strand_coil", "strand_wire", "strand")
WIRED = ROOT / "benches" / "strand_core_wired.spice"
MODEL = ROOT / "build" / "model" / "strand_tap.osdi"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"singular matrix|unable to open|no such command|undefined parameter|"
                    r"could not find a valid modelname|unknown subckt")
BITS = 6


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    seed: str
    header: Path
    netlist: Path
    folder: Path
    top: str = "strand"
    includes: tuple = ()

    def __str__(self):
        sample = f", sample {self.seed}" if self.seed else ""
        return f"{self.corner} ({self.process}, {self.vdd:g} V, {self.temp:g} C{sample})"


def condition(folder=None):
    """The condition that signoff hands a command bench, or the typical corner for a run of its own."""
    if "SIGNOFF_HEADER" in os.environ:
        environment = os.environ
        missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if name not in environment]
        if missing:
            raise SimulationError(f"signoff set SIGNOFF_HEADER but not {', '.join(missing)}")
        return Condition(environment.get("SIGNOFF_CORNER", "?"), environment.get("SIGNOFF_PROCESS", "?"),
                         float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                         environment.get("SIGNOFF_RES", "typ"), environment.get("SIGNOFF_CAP", "typ"),
                         environment.get("SIGNOFF_HBT", "typ"), environment.get("SIGNOFF_SEED", ""),
                         Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                         Path(environment["SIGNOFF_DIR"]))
    folder = Path(folder or ROOT / "build" / "run")
    folder.mkdir(parents=True, exist_ok=True)
    return local_condition(folder)


def cell_texts(names):
    """The schematics of the named cells, one after another."""
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


def local_condition(folder, corner="tt", process="tt", vdd=3.3, temp=27.0, part="typ"):
    """Write a header and netlist like the ones signoff writes, for runs outside signoff."""
    models = KIT / "libs.tech/ngspice/models"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{part}",
        f".lib {models}/cornerCAP.lib cap_{part}",
        f".lib {models}/cornerHBT.lib hbt_{part}",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1", f".temp {temp}", f".param vdd={vdd}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text(cell_texts(LEAVES))
    write_spiceinit(folder)
    return Condition(corner, process, vdd, temp, part, part, part, "", header, netlist, folder)


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    if MODEL.exists():
        lines.append(f"osdi {MODEL}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# Every operating point goes straight to gmin stepping, because plain Newton
# iteration from zero fails on the kit's hv MOS diodes and, above about 85 C,
# on every self-heated HBT. The 1 Gohm shunts end the stepping at 1 nS a node:
# the steps below that took most of the iterations, and at 0.1 nS two of 156
# trim settings failed. They also keep an HBT starved by a bias slip from
# leaving a singular matrix (the bias fault). Each step may take 300 Newton
# iterations in place of 100: at ss, 3.0 V and 27 C the centre tap alone at
# code 57 with s1 = 1 failed every stepping in 111 s with 100, and converged
# in 2 s with 300, while the other settings of its trim printed the same
# gains.
OPERATING = ".option noopiter rshunt=1e9 itl1=300"

AC_SOURCE = """vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5"""


def wired_top():
    """The top cell around the schematic core with estimated wiring, named strand_wired."""
    text = (ROOT / "cells" / "strand.spice").read_text()
    swaps = ((".subckt strand ", ".subckt strand_wired "), (" strand_core\n", " strand_core_wired\n"),
             (".ends strand\n", ".ends strand_wired\n"))
    for old, new in swaps:
        if text.count(old) != 1:
            raise SimulationError(f"cells/strand.spice holds '{old.strip()}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def circuit(cond, source=AC_SOURCE, extra="", load_ff=50.0, wired=False, noiseless=False):
    """The filter in its bench: supply, PTAT bias current, code pins, 100 ohm ports, and a bench's own lines.

    wired puts the schematic core with its estimated wiring in place of the core that the netlist holds,
    and noiseless leaves the source and load resistors out of a noise analysis.
    """
    quiet = " noisy=0" if noiseless else ""
    parents = "\n".join(f'.include "{ROOT / "cells" / (name + ".spice")}"' for name in PARENTS)
    if wired:
        parents += f'\n.include "{WIRED}"\n{wired_top()}'
    parents += "".join(f'\n.include "{path}"' for path in cond.includes)
    pins = [f"c{tap}_{bit}" for tap in (0, 2, 1) for bit in range(BITS - 1, -1, -1)] + ["s1", "range"]
    sources = "\n".join(f"v{pin} {pin} 0 dc 0" for pin in pins)
    return f"""* strand bench
.include "{cond.header}"
.include "{cond.netlist}"
{parents}
.temp {cond.temp:g}

{OPERATING}

* supply and reference current
vcc vcc 0 dc {{vdd}}
bibias vcc ibias i=100u*(temper+273.15)/300.15

* code pins
{sources}

* source, 100 ohm differential
{source}
rsp sp inp 50{quiet}
rsn sn inn 50{quiet}

* load, 100 ohm differential with a floating port source
rload outp port2 100{quiet}
vport2 port2 outn dc 0 ac 0
cloadp outp 0 {load_ff}f
cloadn outn 0 {load_ff}f
{extra}
xdut vcc 0 inp inn outp outn {' '.join(pins[:-2])} s1 range ibias {'strand_wired' if wired else cond.top}
"""


def pin_levels(codes, sign, range_bit, vdd):
    """alter lines that set the code, sign and range pins (codes as tap 0, 1, 2)."""
    lines = []
    for tap, code in zip((0, 1, 2), codes):
        if not 0 <= code < 2 ** BITS:
            raise ValueError(f"code {code} of tap {tap} is outside 0 to {2 ** BITS - 1}")
        for bit in range(BITS):
            lines.append(f"alter vc{tap}_{bit} dc={vdd if code >> bit & 1 else 0}")
    lines.append(f"alter vs1 dc={vdd if sign else 0}")
    lines.append(f"alter vrange dc={vdd if range_bit else 0}")
    return lines


def read_printed(log, word, width, name):
    """Numbers echoed as 'WORD LABEL frequency x ...', width numbers a frequency, as {label: {frequency: (x, ...)}}."""
    printed = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != [word]:
            continue
        try:
            values = [float(value) for value in words[2:]]
        except ValueError:
            values = []
        if len(words) < 3 or not values or len(values) % width:
            raise SimulationError(f"{name}: cannot read the line '{line.strip()}'")
        printed[words[1]] = {values[at]: tuple(values[at + 1:at + width]) for at in range(0, len(values), width)}
    return printed


def pick(printed, wanted, name, what):
    """The printed values of every {label: frequencies} wanted, as {label: {frequency: value}}.

    Frequencies match within 10 ppm, since echo prints six digits. A missing label or frequency is an error.
    """
    found, missing = {}, []
    for label, frequencies in wanted.items():
        if label not in printed:
            missing.append(label)
            continue
        found[label] = {}
        for frequency in frequencies:
            near = [value for at, value in printed[label].items() if abs(at - frequency) <= 1e-5 * frequency]
            if near:
                found[label][frequency] = near[0]
            else:
                missing.append(f"{label} at {frequency / 1e9:g} GHz")
    if missing:
        raise SimulationError(f"{name}: no {what} printed for {', '.join(missing[:4])}")
    return found


def run(cond, name, text, timeout=1800):
    """Run one deck in the condition's folder; raise on any error or a missing result."""
    folder = Path(cond.folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists() and "SPICE_USERINIT_DIR" not in os.environ:
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode or found:
        where = found.group(0) if found else f"exit {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({where}); see {folder / (name + '.log')}")
    return log
