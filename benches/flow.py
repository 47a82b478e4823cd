"""Routing violations, derate, slack and power of the routed logic, from the reports that make flow leaves."""
import math
import re
import sys
from pathlib import Path

FLOW = Path("build/flow")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CHECKS = ("routing_drc", "antenna_nets")
POWER_REPORT = "power_tt.rpt"
POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C_power.lib"


class ReportError(ValueError):
    pass


def single(pattern, text, what):
    """The groups of the one line that matches pattern."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what}: not a number: {word}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{what}: {word} is no slack or count")
    return value


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_checks(text):
    """Violation counts of the final database, by check."""
    counts = {}
    for name in CHECKS:
        value = number(single(rf"^{name} (\S+)\s*$", text, name), name)
        if value < 0 or value != int(value):
            raise ReportError(f"{name}: {value:g} is no count")
        counts[name] = int(value)
    return counts


def read_timing(text, corner):
    """Early and late derate, worst setup slack and worst hold slack (ns), and the count of
    slew, capacitance and fanout limits broken, of one corner's report."""
    if re.search(r"^Error", text, flags=re.M):
        raise ReportError(f"{corner}: the timing run reported an error")
    liberty = single(r"^liberty (\S+)\s*$", text, f"{corner} liberty")
    if liberty != CORNERS[corner]:
        raise ReportError(f"{corner}: the report was timed with {liberty}")
    early, late = single(r"^derate early (\S+) late (\S+)\s*$", text, f"{corner} derate")
    setup = single(r"^setup_slack (\S+)\s*$", text, f"{corner} setup slack")
    hold = single(r"^hold_slack (\S+)\s*$", text, f"{corner} hold slack")
    limits = number(single(r"^limit_violations (\S+)\s*$", text, f"{corner} limits"), f"{corner} limits")
    if limits < 0 or limits != int(limits):
        raise ReportError(f"{corner}: {limits:g} is no count of broken limits")
    return (number(early, "early derate"), number(late, "late derate"),
            number(setup, f"{corner} setup slack"), number(hold, f"{corner} hold slack"), int(limits))


def derate_pct(early, late):
    """The smaller of the two derates, in percent."""
    return min(100.0 * (1.0 - early), 100.0 * (late - 1.0))


def read_power(text):
    """Total power in W of an OpenSTA report_power at tt, whose pins all carry activity from the VCD."""
    if re.search(r"^Error", text, flags=re.M):
        raise ReportError("the power run reported an error")
    liberty = single(r"^liberty (\S+)\s*$", text, "power liberty")
    if liberty != POWER_LIBERTY:
        raise ReportError(f"the power report was made with {liberty}")
    annotated = number(single(r"^vcd\s+(\S+)\s*$", text, "annotated pins"), "annotated pins")
    unannotated = number(single(r"^unannotated\s+(\S+)\s*$", text, "unannotated pins"), "unannotated pins")
    if annotated <= 0 or unannotated != 0:
        raise ReportError(f"{unannotated:g} pins lack switching activity from the VCD")
    if not re.search(r"Power \(Watts\)", text):
        raise ReportError("the power report does not give Watts")
    internal, switching, leakage, total = single(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, "total power")
    parts = [number(word, "power") for word in (internal, switching, leakage)]
    total = number(total, "total power")
    if total <= 0 or not math.isclose(sum(parts), total, rel_tol=1e-3):
        raise ReportError(f"the total power {total:g} W is not the sum of its parts")
    return total


def logic_power_mw(path=FLOW / POWER_REPORT):
    """Power of the routed logic at tt, in mW, from the report of make flow."""
    return 1e3 * read_power(read_text(path))


def figures(folder):
    folder = Path(folder)
    counts = read_checks(read_text(folder / "checks.rpt"))
    found = {"violations": sum(counts.values())}
    derates, limits = [], []
    for corner in CORNERS:
        early, late, setup, hold, broken = read_timing(read_text(folder / f"timing_{corner}.rpt"), corner)
        derates.append(derate_pct(early, late))
        limits.append(broken)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    found["derate_pct"] = round(min(derates), 6)
    found["limit_violations"] = max(limits)
    found["logic_power_mw"] = logic_power_mw(folder / POWER_REPORT)
    return found


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else FLOW
    try:
        found = figures(folder)
    except ReportError as error:
        print(f"flow: {error} (run make flow first)", file=sys.stderr)
        return 1
    for name in ("violations", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns", "limit_violations", "logic_power_mw"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
