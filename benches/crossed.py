#!/usr/bin/env python3
"""Usage: crossed.py [CROSSING ...]

Runs each block's shortest bench once at the crossed corners and prints every figure against its budget.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
JOBS = max(1, (os.cpu_count() or 2) // 2)

# name: transistors, supply, temperature, resistors and capacitors
CROSSINGS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, -40, "wcs"),
    "ss_hot": ("ss", 1.08, 85, "wcs"),
    "ff_hot_low": ("ff", 1.08, 85, "bcs"),
    "ff_cold": ("ff", 1.32, -40, "bcs"),
    "ss_cold_bcs": ("ss", 1.08, -40, "bcs"),
    "ff_hot_wcs": ("ff", 1.32, 85, "wcs"),
}

# bench: {figure: (min, max)}, from the blocks' budgets
BENCHES = {
    "comparator_speed": {"decision_3mv_ps": (None, 1000), "wrong_output_v": (None, 0.3)},
    "cdac_settle": {"residue_first_lsb": (None, 0.25), "residue_swap_lsb": (None, 0.25)},
    "bitcells_loop": {"code_normal": (178, 178), "code_undecided": (93, 93)},
    "phasegen_timing": {"strobe_idle_v": (None, 0.1), "sample_spacing_ns": (19.99, 20.01)},
    "top_resistance": {"top_diff_ohms": (None, 50)},
    "channel_convert": {"code_error": (None, 0), "residue_lsb": (None, 0.25)},
}

FIGURE = re.compile(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class CrossingError(RuntimeError):
    pass


def library(match, process, passives):
    model, section = match.group(1), match.group(2).lower()
    if model == "cornerMOSlv":
        section = f"mos_{process}" + ("_mismatch" if section.endswith("_mismatch") else "")
    else:
        section = f"{section.split('_')[0]}_{passives}"
    return f".lib {MODELS}/{model}.lib {section}"


def deck(bench, process, vdd, temp, passives):
    text = (ROOT / "benches" / "blocks" / f"{bench}.sp").read_text()
    text, count = re.subn(r"(?m)^\.lib\s+\S*/(cornerMOSlv|cornerRES|cornerCAP)\.lib\s+(\S+)",
                          lambda match: library(match, process, passives), text)
    if count == 0:
        raise CrossingError(f"{bench}: no corner library to replace")
    text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd:g}", text)
    if count != 1:
        raise CrossingError(f"{bench}: expected one .param vdd line, found {count}")
    text = text.replace("../../circuits/", f"{ROOT}/circuits/").replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    return f"{title}\n.temp {temp}\n{rest}"


def run(crossing, bench):
    process, vdd, temp, passives = CROSSINGS[crossing]
    folder = ROOT / "build" / "crossed" / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(deck(bench, process, vdd, temp, passives))
    osdi = Path(MODELS).parent / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{osdi}/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "bench.log").write_text(log)
    trouble = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted|fatal|failed", line)]
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    return done.returncode, trouble, figures


def judge(bench, figures):
    verdicts = []
    for name, (low, high) in BENCHES[bench].items():
        if name not in figures:
            verdicts.append((name, None, "missing"))
            continue
        value = figures[name]
        good = (low is None or value >= low) and (high is None or value <= high)
        verdicts.append((name, value, "ok" if good else "MISS"))
    return verdicts


def main():
    chosen = sys.argv[1:] or list(CROSSINGS)
    unknown = [name for name in chosen if name not in CROSSINGS]
    if unknown:
        print(__doc__, file=sys.stderr)
        return 2
    jobs = [(crossing, bench) for crossing in chosen for bench in BENCHES]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    misses = 0
    for (crossing, bench), (code, trouble, figures) in zip(jobs, results):
        if code or trouble:
            misses += 1
            print(f"{crossing:12s} {bench:17s} FAILED (exit {code}) {'; '.join(trouble[:2])}")
            continue
        for name, value, verdict in judge(bench, figures):
            misses += verdict != "ok"
            shown = "-" if value is None else f"{value:.6g}"
            print(f"{crossing:12s} {bench:17s} {name:22s} {shown:>12s}  {verdict}")
    print(f"{misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
