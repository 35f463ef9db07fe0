#!/usr/bin/env python3
"""Stability bench: mu from 0.1 to 40 GHz, and ringing after a kick at every follower and quad base"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, netlist, spice  # noqa: E402

RANGE_ENDS = (2.2e9, 2.6e9, 5.0e9, 5.9e9)
KICK_AT = 0.1e-9
KICK_STOP = KICK_AT + 2.1e-9
KICK_NODES = ("bfp", "bfn", "bq3a", "bq4a")


def two_port(cond, name, codes, sign, range_bit):
    """S-parameters from one run driving each port in turn."""
    lines = ["set wr_singlescale", "set wr_vecnames"] + spice.pin_levels(codes, sign, range_bit, cond.vdd)
    probes = ["let v1 = v(inp) - v(inn)",
              "let i1 = ((v(sp) - v(inp)) - (v(sn) - v(inn))) / 100",
              "let v2 = v(outp) - v(outn)",
              "let i2 = (v(port2) - v(outp)) / 100"]
    for port in (1, 2):
        if port == 2:
            lines += ["alter vsp acmag=0", "alter vsn acmag=0", "alter vport2 acmag=1"]
        lines += ["ac dec 40 0.1e9 40e9"] + probes + [f"wrdata {name}_port{port}.txt v1 i1 v2 i2", "destroy all"]
    spice.run(cond, name, spice.circuit(cond) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    drives = [measure.read_wrdata(cond.folder / f"{name}_port{port}.txt") for port in (1, 2)]
    frequencies = drives[0]["frequency"]
    return frequencies, measure.s_parameters(*drives)


def kicks(cond, codes, sign, range_bit):
    """Ring-down after a 1 mA, 2 ps current kick at each follower base and at one base of each quad half.

    The four quad devices of a half share their base net ahead of their own
    stoppers and are identical, so one base stands for the four.
    """
    taps = sorted({device.path.rsplit(".", 1)[0] for device in netlist.strand_devices()
                   if device.path.split(".")[-1].startswith("xq3a")})
    nodes = [f"{tap}.{node}" for tap in taps for node in KICK_NODES]
    sources = "\n".join(f"ikick{index} 0 {node} dc 0 pulse(0 0 {KICK_AT} 0.5p 0.5p 1.5p 1)"
                        for index, node in enumerate(nodes))
    lines = ["set wr_singlescale", "set wr_vecnames"] + spice.pin_levels(codes, sign, range_bit, cond.vdd)
    for index, node in enumerate(nodes):
        if index:
            lines.append(f"alter @ikick{index - 1}[pulse] = [ 0 0 {KICK_AT} 0.5p 0.5p 1.5p 1 ]")
        lines += [f"alter @ikick{index}[pulse] = [ 0 1m {KICK_AT} 0.5p 0.5p 1.5p 1 ]",
                  f"tran 0.5p {KICK_STOP} 0 1p", f"wrdata kick{index}.txt v({node})", "destroy all"]
    deck = spice.circuit(cond, extra=sources)
    spice.run(cond, "kicks", deck + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    decay = {}
    for index, node in enumerate(nodes):
        data = measure.read_wrdata(cond.folder / f"kick{index}.txt")
        decay[node] = measure.kick_decay_db(data["time"], data[f"v({node})"], KICK_AT)
    return decay


def run():
    cond, began = bench.start("stability")
    results = bench.trims(cond, RANGE_ENDS, "stability")
    settings = {f"{target / 1e9:g} GHz trim": (result.codes, result.sign, result.range_bit)
                for target, result in results.items()}
    settings["all codes 63, sign 0"] = ((63, 63, 63), 0, 0)
    settings["all codes 63, sign 1"] = ((63, 63, 63), 1, 1)

    mu = {}
    for index, (label, (codes, sign, range_bit)) in enumerate(settings.items()):
        frequencies, s = two_port(cond, f"sparameters{index}", codes, sign, range_bit)
        mu[label] = measure.mu_min(frequencies, s)
        bench.say(f"  {label}: codes {codes} sign {sign} range {range_bit}, least mu {mu[label]:.3f}")

    decay = kicks(cond, (63, 63, 63), 0, 0)
    for node, value in decay.items():
        bench.say(f"  kick at {node}: {value:.1f} dB")
    worst_mu = measure.worst(mu, "min")
    worst_kick = measure.worst(decay, "max")
    bench.say(f"  least mu at {worst_mu[0]}, slowest ring-down at {worst_kick[0]}")
    bench.figure("mu_min", worst_mu[1])
    bench.figure("kick_decay_db", worst_kick[1])
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
