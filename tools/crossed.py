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
    limits = tomllib.loads((ROOT / "signoff" / "strand.limits.toml").read_text())
    local = {row["name"] for row in limits["spec"] if "corners" in row}

    def run(job):
        name, bench, corner = job
        command = ["signoff", "sim", str(paths[name].relative_to(ROOT)), bench, "--corner", corner,
                   "--out", str((OUT / f"{bench}_{corner}").relative_to(ROOT))]
        if name == "strand":
            command += ["--samples", "0"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(f"{bench} at {corner}, exit {done.returncode}\n{done.stdout}{done.stderr}", end="", flush=True)

        # judge only the rows that hold at every corner, since a row of named corners has no limit here
        missed = [line for line in done.stdout.splitlines() if line.startswith("row ") and ", missed" in line]
        judged = [line for line in missed if line.split()[1].rstrip(",") not in local]
        if done.returncode and not missed:
            return f"{bench} at {corner} exited {done.returncode}"
        return "; ".join(judged)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        failed = [result for result in pool.map(run, jobs) if result]
    if failed:
        sys.exit("crossed.py: failed\n" + "\n".join(failed))
    print(f"crossed.py: every row that holds at every corner held at {', '.join(corners)}; "
          f"{', '.join(sorted(local))} name their own corners and were not judged")


if __name__ == "__main__":
    main()
