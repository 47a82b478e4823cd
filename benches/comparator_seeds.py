#!/usr/bin/env python3
"""Usage: comparator_seeds.py FIRST LAST [JOBS]

Runs the floating-input comparator bench once for each mismatch seed from FIRST to LAST
and prints each offset and their rms.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "blocks" / "comparator_floating.sp"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
OFFSET = re.compile(r"(?m)^offset_mv = (\S+)\s*$")


class SeedError(RuntimeError):
    pass


def seeded(text, seed):
    """The bench with its mismatch seed replaced and its includes made absolute."""
    text, count = re.subn(r"(?m)^(\.option .*\bseed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise SeedError(f"expected one .option line with a seed, found {count}")
    return text.replace("../../circuits/", f"{ROOT}/circuits/")


def offset_mv(log):
    """The offset printed by one run; a run that printed none, or more than one, fails."""
    found = OFFSET.findall(log)
    if len(found) != 1:
        raise SeedError(f"expected one offset_mv line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SeedError(f"offset_mv is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise SeedError(f"offset_mv is not finite: {found[0]}")
    if re.search(r"(?im)^\s*error|timestep too small|aborted", log):
        raise SeedError("the run printed an error")
    return value


def rms(values):
    if not values:
        raise SeedError("no offsets to average")
    return math.sqrt(sum(value * value for value in values) / len(values))


def run(seed):
    folder = ROOT / "build" / "comparator_seeds" / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(seeded(BENCH.read_text(), seed))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{OSDI}/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "bench.log").write_text(log)
    if done.returncode:
        raise SeedError(f"seed {seed}: ngspice exited with {done.returncode}")
    try:
        return offset_mv(log)
    except SeedError as error:
        raise SeedError(f"seed {seed}: {error}") from None


def main():
    if len(sys.argv) not in (3, 4) or not all(word.isdigit() for word in sys.argv[1:]):
        print(__doc__, file=sys.stderr)
        return 2
    first, last = int(sys.argv[1]), int(sys.argv[2])
    jobs = int(sys.argv[3]) if len(sys.argv) == 4 else 1
    if first < 1 or last < first or jobs < 1:
        print(__doc__, file=sys.stderr)
        return 2
    seeds = list(range(first, last + 1))
    try:
        with ThreadPoolExecutor(jobs) as pool:
            offsets = list(pool.map(run, seeds))
    except (SeedError, OSError, subprocess.TimeoutExpired) as error:
        print(f"comparator_seeds: {error}", file=sys.stderr)
        return 1
    for seed, value in zip(seeds, offsets):
        print(f"seed {seed:3d}  offset {value:+.3f} mV")
    print(f"seeds = {len(seeds)}")
    print(f"offset_rms_mv = {rms(offsets):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
