"""Movement of the tracking channel's sampling edge over the 32 trim codes, from the core_edge bench's log."""
import os
import sys
from pathlib import Path

from waveforms import WaveformError, figure, ngspice_trouble, numbers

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


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("core_edge: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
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
