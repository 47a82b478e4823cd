"""Movement of the tracking channel's sampling edge over the 32 trim codes, from the core_edge bench's log.

Usage: core_edge.py run         (under signoff: write the deck, run it and print the figure)
       core_edge.py [FOLDER]    (print the figure from FOLDER/run.log, by default $SIGNOFF_DIR)
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import fingers
import trim_delay
from waveforms import WaveformError, figure, ngspice_trouble, numbers

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "core_edge.sp"
# lines of the deck that the run replaces: the core by the extracted one with its fingers merged,
# and the deck's own supply by the corner's
CORE_INCLUDE = ".include $ROOT/circuits/core.spice"
DECK_SUPPLY = ".param vdd=1.2 vref=0.8"

CODES = 32
CHANNELS = ("a", "b")
# an edge must lie this far inside the deck's time-point grid
GRID_MARGIN_PS = 30.0


def read_log(text):
    """The measured channel, the time-point grid as (start, stop) and the edges as {code: edge}, all in ps from the clock edge."""
    grids, channels, edges = [], set(), {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in ("edgegrid", "edgerun"):
            continue
        if words[0] == "edgegrid":
            if len(words) != 3:
                raise WaveformError(f"a grid line needs 2 numbers: {line.strip()[:80]}")
            grids.append(numbers(words[1:], line))
            continue
        if len(words) != 4:
            raise WaveformError(f"an edge line needs a channel, a code and an edge: {line.strip()[:80]}")
        if words[1] not in CHANNELS:
            raise WaveformError(f"no channel '{words[1]}' in: {line.strip()[:80]}")
        channels.add(words[1])
        code, edge = numbers(words[2:], line)
        if code != int(code) or not 0 <= code < CODES:
            raise WaveformError(f"no such trim code: {words[2]}")
        if int(code) in edges:
            raise WaveformError(f"code {int(code)} appears twice")
        edges[int(code)] = edge
    if len(channels) != 1:
        raise WaveformError(f"the log needs the edges of one tracking channel, found {sorted(channels)}")
    if len(grids) != 1:
        raise WaveformError(f"the log needs one grid line, found {len(grids)}")
    start, stop = grids[0]
    if not start < 0 < stop:
        raise WaveformError(f"the grid from {start:g} to {stop:g} ps does not span the clock edge")
    missing = [code for code in range(CODES) if code not in edges]
    if missing:
        raise WaveformError(f"{len(missing)} codes are missing, first {missing[0]}")
    return channels.pop(), (start, stop), edges


def check_grid(edges, grid):
    """Fail if an edge falls outside the time-point grid, or too near its end."""
    start, stop = grid
    for code, edge in sorted(edges.items()):
        if not start + GRID_MARGIN_PS <= edge <= stop - GRID_MARGIN_PS:
            raise WaveformError(f"code {code}: edge at {edge:g} ps lies outside the grid from {start:g} to {stop:g} ps")


def span(edges):
    """(earliest code, earliest edge, latest code, latest edge) over the codes."""
    by_edge = sorted(edges, key=lambda code: edges[code])
    first, last = by_edge[0], by_edge[-1]
    return first, edges[first], last, edges[last]


def edge_shift(edges):
    """Latest minus earliest edge over the codes, in ps."""
    _, earliest, _, latest = span(edges)
    return latest - earliest


def bench_deck(text, header, netlist, root=ROOT, hierarchical=True):
    """The deck with the corner's header and the given core netlist in place of its own models,
    supply and core, and its other cells included from the project. The probes name the core's
    inner nets as the schematic does (xcore.xtopa.gate); for a flat extracted core they become
    its net names (xcore.xtopa_gate)."""
    if not hierarchical:
        text = re.sub(r"\bxcore\.(\w+)\.(\w+)", r"xcore.\1_\2", text)
    lines = text.split("\n")
    found = {CORE_INCLUDE: 0, DECK_SUPPLY: 0}
    result = [lines[0], f'.include "{header}"']
    for line in lines[1:]:
        words = line.split()
        if line in found:
            found[line] += 1
        if words[:1] == [".lib"] or line == DECK_SUPPLY:
            continue
        if line == CORE_INCLUDE:
            result.append(f'.include "{netlist}"')
            continue
        if words[:1] == [".include"]:
            if len(words) != 2 or not re.fullmatch(r"\$ROOT/circuits/\w+\.spice", words[1]):
                raise WaveformError(f"unexpected include in the core_edge deck: {line}")
            result.append(f'.include "{root}/{words[1][len("$ROOT/"):]}"')
            continue
        result.append(line)
    missing = [line for line, count in found.items() if count != 1]
    if missing:
        raise WaveformError(f"the core_edge deck needs exactly one line '{missing[0]}'")
    return "\n".join(result)


def run(folder):
    """Write the deck for the corner that signoff sets, with the extracted core's fingers merged
    (benches/fingers.py), and run it in folder into run.log."""
    header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST"))
    if not header or not netlist:
        raise WaveformError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this through signoff")
    hierarchical = trim_delay.hierarchical_netlist(netlist)
    merged = fingers.merged_copy(netlist, folder)
    (folder / "core_edge.sp").write_text(bench_deck(DECK.read_text(), header, merged, hierarchical=hierarchical))
    with open(folder / "run.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", "core_edge.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise WaveformError(f"ngspice failed (exit {status}); see {folder / 'run.log'}")


def main(argv):
    running = argv[1:2] == ["run"]
    if len(argv) > 1 and not running:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("core_edge: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        if running:
            run(folder)
        try:
            text = (folder / "run.log").read_text(errors="replace")
        except OSError as error:
            raise WaveformError(f"cannot read the bench log: {error}") from None
        trouble = ngspice_trouble(text)
        if trouble:
            raise WaveformError(f"the bench log reports trouble: {trouble[0].strip()[:80]}")
        channel, grid, edges = read_log(text)
        check_grid(edges, grid)
        first, earliest, last, latest = span(edges)
        shift = edge_shift(edges)
    except WaveformError as error:
        print(f"core_edge: {error}", file=sys.stderr)
        return 1
    print(f"channel {channel}: earliest edge {earliest:.4f} ps at code {first}, latest {latest:.4f} ps at code {last}")
    figure("edge_shift_ps", shift)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
