#!/usr/bin/env python3
"""Bias bench: HBT collector-emitter and collector-base voltages over code extremes"""
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, netlist, spice  # noqa: E402

BIASED_A = 1e-6
SETTLE = 20e-9


def operating_point(cond, name, codes, sign, range_bit, hbts):
    """Node voltages and collector currents from a short transient, since a failed op would pass silently."""
    nodes = sorted({node for _, c, b, e, _ in hbts for node in (c, b, e) if node != "0"} | {"outp", "outn"})
    lines = spice.pin_levels(codes, sign, range_bit, cond.vdd)
    lines += [f"tran 0.5n {SETTLE} 0 0.5n", "let last = length(time) - 1"]
    for index, node in enumerate(nodes):
        lines.append(f"let n{index} = v({node})[last]")
        lines.append(f"echo node {node} $&n{index}")
    for index, (path, *_rest) in enumerate(hbts):
        device = "q." + path + ".qnpn13g2"
        lines.append(f"let i{index} = @{device}[ic][last]")
        lines.append(f"echo current {path} $&i{index}")
    saves = " ".join(f"v({node})" for node in nodes) + " " + " ".join(f"@q.{path}.qnpn13g2[ic]" for path, *_ in hbts)
    deck = spice.circuit(cond, extra=".options method=gear")
    log = spice.run(cond, name, deck + f".save {saves}\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    volts, amps = {"0": 0.0}, {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "node":
            volts[words[1]] = float(words[2])
        elif len(words) == 3 and words[0] == "current":
            amps[words[1]] = float(words[2])
    missing = [path for path, *_ in hbts if path not in amps] + [node for node in nodes if node not in volts]
    if missing:
        raise spice.SimulationError(f"{name}: no value printed for {', '.join(missing[:4])}")
    return volts, amps


def run():
    cond, began = bench.start("bias")
    hbts = netlist.hbts(netlist.strand_devices(cond.netlist))
    bench.say(f"  {len(hbts)} HBTs")
    vce, vcb, density, common = {}, {}, {}, {}
    for code, sign, range_bit in itertools.product((1, 63), (0, 1), (0, 1)):
        label = f"codes {code} sign {sign} range {range_bit}"
        volts, amps = operating_point(cond, f"bias_{code}_{sign}_{range_bit}", (code,) * 3, sign, range_bit, hbts)
        common[label] = cond.vdd - (volts["outp"] + volts["outn"]) / 2
        for path, collector, base, emitter, nx in hbts:
            if amps[path] > BIASED_A:
                vce[f"{path} {label}"] = volts[collector] - volts[emitter]
                vcb[f"{path} {label}"] = volts[collector] - volts[base]
            density[f"{path} {label}"] = amps[path] / nx * 1e3
    high = measure.worst(vce, "max")
    low = measure.worst(vcb, "min")
    gain_cells = {key: value for key, value in vcb.items() if not key.split()[0].endswith(("xqfp", "xqfn"))}
    cell_low = measure.worst(gain_cells, "min")
    bench.say(f"  lowest VCB of a pair or quad device {cell_low[1]:.3f} V at {cell_low[0]}")
    dense = measure.worst(density, "max")
    bench.say(f"  highest VCE {high[1]:.3f} V at {high[0]}")
    bench.say(f"  lowest VCB {low[1]:.3f} V at {low[0]}")
    bench.say(f"  highest current {dense[1]:.3f} mA per Nx at {dense[0]}")
    bench.say(f"  output common mode from vcc - {measure.worst(common, 'min')[1]:.3f} V "
              f"to vcc - {measure.worst(common, 'max')[1]:.3f} V")
    bench.figure("vce_max_v", high[1])
    bench.figure("vcb_min_v", low[1])
    bench.figure("ic_per_nx_max_ma", dense[1])
    bench.figure("cell_vcb_min_v", cell_low[1])
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
