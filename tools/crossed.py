#!/usr/bin/env python3
"""Crossed corners: the shortest benches of each block outside the locked corners"""
import concurrent.futures
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "tools" / "crossed_corners.toml"
OUT = ROOT / "build" / "crossed"
RUNS = (("strand_core", ("core_gain",)), ("strand", ("bias", "notch")))
COLD = ("ss_3v0_m40_bcs", "ss_3v6_m40", "ff_3v6_125")
WORKERS = 4


def config(name):
    """A copy of a configuration that also includes the crossed corners."""
    text = (ROOT / "signoff" / f"{name}.toml").read_text()
    if name == "strand":
        old = 'include = "signoff/strand.limits.toml"'
        new = f'include = ["signoff/strand.limits.toml", "{CORNERS.relative_to(ROOT)}"]'
    else:
        old = 'kind = "analog"'
        new = f'kind = "analog"\ninclude = "{CORNERS.relative_to(ROOT)}"'
    if text.count(old) != 1:
        sys.exit(f"crossed.py: signoff/{name}.toml does not hold '{old}' once")
    path = OUT / f"{name}.toml"
    path.write_text(text.replace(old, new))
    return path


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = [corner["name"] for corner in tomllib.loads(CORNERS.read_text())["corner"]]
    jobs = [(name, bench, corner) for name, benches in RUNS for bench in benches for corner in corners]
    jobs += [("strand", "tone", corner) for corner in COLD]

    # run the benches four at a time, each in its own folder
    paths = {name: config(name) for name, _ in RUNS}

    def run(job):
        name, bench, corner = job
        command = ["signoff", "sim", str(paths[name].relative_to(ROOT)), bench, "--corner", corner,
                   "--out", str((OUT / f"{bench}_{corner}").relative_to(ROOT))]
        if name == "strand":
            command += ["--samples", "0"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(f"{bench} at {corner}, exit {done.returncode}\n{done.stdout}{done.stderr}", end="", flush=True)
        return done.returncode

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        codes = list(pool.map(run, jobs))
    failed = [f"{bench} at {corner}" for (name, bench, corner), code in zip(jobs, codes) if code]
    if failed:
        sys.exit(f"crossed.py: failed {', '.join(failed)}")


if __name__ == "__main__":
    main()
