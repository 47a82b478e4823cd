"""Movement of each channel's sampling edge over the 32 trim codes, from the core_edge bench's log."""
import os
import sys
from pathlib import Path

from waveforms import WaveformError, figure, ngspice_trouble, numbers

CODES = 32
CHANNELS = ("a", "b")
# an edge must lie this far inside the deck's time-point grid
GRID_MARGIN_PS = 30.0


def read_log(text):
    """The time-point grid as (start, stop) and the edges as {code: (edge_a, edge_b)}, all in ps from the clock edge."""
    grids, edges = [], {}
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
            raise WaveformError(f"an edge line needs a code and 2 edges: {line.strip()[:80]}")
        code, *values = numbers(words[1:], line)
        if code != int(code) or not 0 <= code < CODES:
            raise WaveformError(f"no such trim code: {words[1]}")
        if int(code) in edges:
            raise WaveformError(f"code {int(code)} appears twice")
        edges[int(code)] = tuple(values)
    if len(grids) != 1:
        raise WaveformError(f"the log needs one grid line, found {len(grids)}")
    start, stop = grids[0]
    if not start < 0 < stop:
        raise WaveformError(f"the grid from {start:g} to {stop:g} ps does not span the clock edge")
    missing = [code for code in range(CODES) if code not in edges]
    if missing:
        raise WaveformError(f"{len(missing)} codes are missing, first {missing[0]}")
    return (start, stop), edges


def check_grid(edges, grid):
    """Fail if an edge falls outside the time-point grid, or too near its end."""
    start, stop = grid
    for code, values in sorted(edges.items()):
        for channel, edge in zip(CHANNELS, values):
            if not start + GRID_MARGIN_PS <= edge <= stop - GRID_MARGIN_PS:
                raise WaveformError(f"code {code}, channel {channel}: edge at {edge:g} ps lies outside "
                                    f"the grid from {start:g} to {stop:g} ps")


def spans(edges):
    """Per channel, (earliest code, earliest edge, latest code, latest edge)."""
    found = {}
    for index, channel in enumerate(CHANNELS):
        by_edge = sorted(edges, key=lambda code: edges[code][index])
        first, last = by_edge[0], by_edge[-1]
        found[channel] = (first, edges[first][index], last, edges[last][index])
    return found


def edge_shift(edges):
    """Worst over both channels of the latest minus the earliest edge over the codes, in ps."""
    return max(latest - earliest for _, earliest, _, latest in spans(edges).values())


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
        grid, edges = read_log(text)
        check_grid(edges, grid)
        found = spans(edges)
        shift = edge_shift(edges)
    except WaveformError as error:
        print(f"core_edge: {error}", file=sys.stderr)
        return 1
    for channel, (first, earliest, last, latest) in found.items():
        print(f"channel {channel}: earliest edge {earliest:.4f} ps at code {first}, latest {latest:.4f} ps at code {last}")
    figure("edge_shift_ps", shift)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
