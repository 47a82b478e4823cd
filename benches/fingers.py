"""Parallel fingers of the extracted core merged into one instance each.

The extractor writes every finger of a drawn transistor as an instance of its own, so the
extracted core holds 728 instances for the schematic's 462 transistors. Fingers with the same
model, width and length, the same gate and bulk and the same pair of diffusion nets have the
same terminal voltages at every instant and carry the same current, so one instance with
``m`` equal to the number of fingers solves the same equations with fewer device evaluations.
Its diffusion areas and perimeters are the fingers' means, taken side by side with the
diffusion nets (a finger whose drain is the first finger's source counts its drain area on the
source side), which keeps their sums; the model's junction charge and current are linear in
them. The kit's mismatch model spreads threshold and mobility by 1/sqrt(m w l), so a merged
instance draws the spread of its fingers' mean. Wiring capacitors and resistors are kept as
extracted.
"""

import re
from pathlib import Path

from waveforms import WaveformError

MERGED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# parameters that must be equal for fingers to merge; the diffusion geometry is averaged
GEOMETRY = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(WaveformError):
    pass


def value(text):
    """A SPICE number with its scale suffix, as a float."""
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    number = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined to the line before, as
    trim_delay.subcircuits joins them."""
    return re.sub(r"\n\+", " ", text).split("\n")


def device(line):
    """(name, d, g, s, b, model, {parameter: text}, line) of a four-terminal instance of a merged
    model, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "xX" or words[5].lower() not in MERGED_MODELS:
        return None
    if any("=" in word for word in words[1:6]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed word {word!r} in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    return (words[0], *words[1:5], words[5].lower(), parameters, line)


def merge_group(fingers):
    """One instance line for fingers that share model, gate, bulk, width, length and diffusion nets;
    a device of one finger keeps its line."""
    name, drain, gate, source, bulk, model, first, _ = fingers[0]
    if len(fingers) == 1:
        return fingers[0][-1]
    total = 0.0
    sums = {key: 0.0 for key in GEOMETRY}
    for _, d, _, s, _, _, parameters, _ in fingers:
        weight = value(parameters.get("m", "1"))
        total += weight
        swapped = d != drain
        for key in GEOMETRY:
            if key not in parameters:
                raise NetlistError(f"finger {fingers[0][0]} of {model} has no {key}")
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            sums[side] += weight * value(parameters[key])
    kept = {key: text for key, text in first.items() if key not in GEOMETRY + ("m",)}
    words = [name, drain, gate, source, bulk, model]
    words += [f"{key}={sums[key] / total:.6g}" for key in GEOMETRY]
    words += [f"{key}={text}" for key, text in kept.items()]
    if total != 1:
        words.append(f"m={total:g}")
    return " ".join(words)


def merge(text, cell="core"):
    """(text, instances before, instances after): the netlist with the fingers of cell merged.

    Only the devices placed directly in cell are merged; every other line is kept as it is.
    """
    lines = logical_lines(text)
    out, inside, groups, order = [], False, {}, []
    before = after = 0
    found = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            out.append(line)
            continue
        if inside and head == ".ends":
            for key in order:
                out.append(merge_group(groups[key]))
            after += len(order)
            inside, groups, order = False, {}, []
            out.append(line)
            continue
        if inside:
            parsed = device(line)
            if parsed is not None:
                _, d, g, s, b, model, parameters, _ = parsed
                matched = tuple(sorted((k, v) for k, v in parameters.items() if k not in GEOMETRY + ("m",)))
                key = (model, g, b, tuple(sorted((d, s))), matched)
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append(parsed)
                before += 1
                continue
        out.append(line)
    if not found:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return "\n".join(out), before, after


def merged_copy(netlist, folder, cell="core"):
    """Write the netlist with the cell's fingers merged into folder and return its path."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {netlist}: {error}") from None
    merged, before, after = merge(text, cell)
    path = Path(folder) / "cells_merged.spice"
    header = f"* written by benches/fingers.py from {netlist}: {before} instances of {cell} merged into {after}\n"
    path.write_text(header + merged + "\n")
    return path
