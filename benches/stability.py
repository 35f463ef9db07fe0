#!/usr/bin/env python3
"""Stability bench: mu from 0.1 to 40 GHz, and ringing after a kick at the follower and quad bases"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, netlist, spice  # noqa: E402

RANGE_ENDS = (2.2e9, 2.6e9, 5.0e9, 5.9e9)
KICK_AT = 0.02e-9
KICK_STOP = KICK_AT + 2.0e-9
# Largest step of the kick transients. The error control takes shorter steps wherever the node rings,
# and 2 ps still resolves 250 GHz; 1 ps gave the same figures to 0.1 dB at tt and ss_3v0_125.
KICK_STEP = "2p"
KICK_SETTING = ((63, 63, 63), 0, 0)
CENTRE_TAP = 1
CORES = {"core as handed": False, "schematic core with 50 pH wiring": True}


def two_ports(cond, name, settings, wired):
    """S-parameters of every {label: (codes, sign, range)} setting, driving each port in turn, in one run."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    probes = ["let v1 = v(inp) - v(inn)",
              "let i1 = ((v(sp) - v(inp)) - (v(sn) - v(inn))) / 100",
              "let v2 = v(outp) - v(outn)",
              "let i2 = (v(port2) - v(outp)) / 100"]
    for index, (codes, sign, range_bit) in enumerate(settings.values()):
        lines += spice.pin_levels(codes, sign, range_bit, cond.vdd)
        for port in (1, 2):
            (cond.folder / f"{name}{index}_port{port}.txt").unlink(missing_ok=True)
            source, load = (0.5, 0) if port == 1 else (0, 1)
            lines += [f"alter vsp acmag={source}", f"alter vsn acmag={-source}", f"alter vport2 acmag={load}",
                      "ac dec 40 0.1e9 40e9"] + probes + [f"wrdata {name}{index}_port{port}.txt v1 i1 v2 i2",
                                                          "destroy all"]
    spice.run(cond, name, spice.circuit(cond, wired=wired) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")

    found = {}
    for index, label in enumerate(settings):
        drives = [measure.read_wrdata(cond.folder / f"{name}{index}_port{port}.txt") for port in (1, 2)]
        found[label] = (drives[0]["frequency"], measure.s_parameters(*drives))
    return found


def kick_nodes(cond, wired):
    """One base of each quad half and the P follower base of every tap, and the N follower base of the
    centre tap, as {label: node}.

    The four quad devices of a half share their base net ahead of their own stoppers and are identical, so
    one base stands for the four. The P and N followers of a tap are mirrored and rang down within 0.01 dB
    of each other at all four corners on both cores, so only the centre tap's N follower is kept as a check.
    """
    nodes = netlist.kick_nodes(netlist.strand_devices(cond.netlist, wired))
    return {label: node for label, node in nodes.items()
            if "follower n" not in label or label.startswith(f"tap{CENTRE_TAP} ")}


def kicks(cond, name, nodes, setting, wired):
    """Ring-down after a 1 mA, 2 ps current kick at each of the {label: node} bases."""
    codes, sign, range_bit = setting
    sources = "\n".join(f"ikick{index} 0 {node} dc 0 pulse(0 0 {KICK_AT} 0.5p 0.5p 1.5p 1)"
                        for index, node in enumerate(nodes.values()))
    lines = ["set wr_singlescale", "set wr_vecnames"] + spice.pin_levels(codes, sign, range_bit, cond.vdd)
    for index, node in enumerate(nodes.values()):
        (cond.folder / f"{name}{index}.txt").unlink(missing_ok=True)
        if index:
            lines.append(f"alter @ikick{index - 1}[pulse] = [ 0 0 {KICK_AT} 0.5p 0.5p 1.5p 1 ]")
        lines += [f"alter @ikick{index}[pulse] = [ 0 1m {KICK_AT} 0.5p 0.5p 1.5p 1 ]",
                  f"tran 0.5p {KICK_STOP} 0 {KICK_STEP}", f"wrdata {name}{index}.txt v({node})", "destroy all"]
    deck = spice.circuit(cond, extra=sources, wired=wired)
    spice.run(cond, name, deck + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    decay = {}
    for index, (label, node) in enumerate(nodes.items()):
        data = measure.read_wrdata(cond.folder / f"{name}{index}.txt")
        decay[label] = measure.kick_decay_db(data["time"], data[f"v({node})"], KICK_AT)
    return decay


def run():
    cond, began = bench.start("stability")

    # Skip the depth refinement, because mu does not follow the notch depth and moved by less than 1e-4
    # with the few codes that the refinement changes.
    results = bench.trims(cond, RANGE_ENDS, "stability", refine=False)
    settings = {f"{target / 1e9:g} GHz trim": (result.codes, result.sign, result.range_bit)
                for target, result in results.items()}
    settings["all codes 63, sign 0"] = ((63, 63, 63), 0, 0)
    settings["all codes 63, sign 1"] = ((63, 63, 63), 1, 1)

    # Run the core that signoff hands over, then the schematic core with its estimated wiring, because
    # extraction gives capacitance only and the stoppers were sized for the wiring inductance.
    mu, decay = {}, {}
    for number, (core, wired) in enumerate(CORES.items()):
        ports = two_ports(cond, f"sparameters{number}_", settings, wired)
        for label, (frequencies, s) in ports.items():
            mu[f"{core}, {label}"] = measure.mu_min(frequencies, s)
            codes, sign, range_bit = settings[label]
            bench.say(f"  {core}, {label}: codes {codes} sign {sign} range {range_bit}, least mu "
                      f"{mu[f'{core}, {label}']:.3f}")

        nodes = kick_nodes(cond, wired)
        rung = kicks(cond, f"kick{number}_", nodes, KICK_SETTING, wired)
        for label, value in rung.items():
            decay[f"{core}, {label} ({nodes[label]})"] = value
            bench.say(f"  {core}, kick at {label} ({nodes[label]}): {value:.1f} dB")
        mirror = rung[f"tap{CENTRE_TAP} follower p"] - rung[f"tap{CENTRE_TAP} follower n"]
        bench.say(f"  {core}, tap{CENTRE_TAP} follower p minus n: {mirror:+.3f} dB")

    worst_mu = measure.worst(mu, "min")
    worst_kick = measure.worst(decay, "max")
    bench.say(f"  least mu at {worst_mu[0]}, slowest ring-down at {worst_kick[0]}")
    bench.figure("mu_min", worst_mu[1])
    bench.figure("kick_decay_db", worst_kick[1])
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
