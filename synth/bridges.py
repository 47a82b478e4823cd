#!/usr/bin/env python3
"""Write the XSPICE bridge models of sar_ctrl for each corner.

OpenSTA times every output of the synthesised netlist at the corner's
Liberty, and the worst clock-to-output delay and slew of each output group
go into build/logic/bridges_<corner>.inc.
"""

import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "logic")
NETLIST = os.path.join(BUILD, "sar_ctrl_synth.v")
TIMING_SCRIPT = os.path.join(ROOT, "synth", "output_timing.tcl")

CORNERS = {
    "tt": ("sg13g2_stdcell_typ_1p20V_25C", 1.2),
    "ss_cold": ("sg13g2_stdcell_slow_1p08V_125C", 1.08),
    "ff_hot": ("sg13g2_stdcell_fast_1p32V_m40C", 1.32),
}

GROUPS = ["sel", "win", "rst", "aux", "data"]

LOAD_PF = 0.010

# fixed delays ahead of the group buffer, in seconds
INPUT_BRIDGE_DELAY = 1e-12
COSIM_DELAY = 1e-12

# Liberty slews are 20 to 80 %, the dac_bridge ramp is 0 to 100 %
SLEW_SPAN = 0.6


def group_of(port):
    name = port.split("[")[0]
    if name in ("data", "valid", "channel"):
        return "data"
    return name.split("_")[0]


def run_sta(liberty):
    env = dict(os.environ, LIBERTY=liberty, NETLIST=NETLIST, LOAD_PF=str(LOAD_PF))
    result = subprocess.run(["sta", "-no_init", "-exit", TIMING_SCRIPT], cwd=ROOT, env=env,
                            capture_output=True, text=True, check=True)
    if "Error" in result.stdout or "Error" in result.stderr:
        sys.exit(result.stdout + result.stderr)
    return result.stdout


def parse(report):
    """Clock-to-output delay and slew of every port and output edge."""
    timing = {}
    chunks = re.split(r"^@@ (\S+) (rise|fall)$", report, flags=re.M)
    for index in range(1, len(chunks), 3):
        port, edge, text = chunks[index], chunks[index + 1], chunks[index + 2]
        text = text[text.index("{"):text.rindex("}") + 1]
        checks = json.loads(text)["checks"]
        if not checks:
            sys.exit(f"no timed path to {port} ({edge})")
        path = checks[0]
        launch = path["source_clock_path"][0]["arrival"]
        end = path["source_path"][-1]
        timing[(port, edge)] = (end["arrival"] - launch, end["slew"])
    return timing


def summarise(timing):
    table = {}
    for group in GROUPS:
        row = {}
        for edge in ("rise", "fall"):
            values = [value for (port, e), value in timing.items() if e == edge and group_of(port) == group]
            if not values:
                sys.exit(f"no ports in group {group}")
            row[edge] = (max(v[0] for v in values), max(v[1] for v in values))
        table[group] = row
    return table


def write_include(corner, cell_lib, vdd, table):
    lines = [
        f"* sar_ctrl bridges, corner {corner}: {cell_lib}, {LOAD_PF * 1e3:g} fF on every output",
        "* group: clock-to-output rise/fall and 20-80 % slew rise/fall, ps",
    ]
    for group in GROUPS:
        (rise, rise_slew), (fall, fall_slew) = table[group]["rise"], table[group]["fall"]
        lines.append(f"* {group}: {rise * 1e12:.1f} / {fall * 1e12:.1f}, "
                     f"{rise_slew * 1e12:.1f} / {fall_slew * 1e12:.1f}")
    lines.append("")
    lines.append(f".model sar_ctrl_in adc_bridge (in_low={vdd / 2:g} in_high={vdd / 2:g} "
                 f"rise_delay={INPUT_BRIDGE_DELAY:.3g} fall_delay={INPUT_BRIDGE_DELAY:.3g})")

    # The buffer takes what is left of the delay once the input bridge,
    # d_cosim and half of the output ramp are counted.
    for group in GROUPS:
        delays, ramps = {}, {}
        for edge in ("rise", "fall"):
            delay, slew = table[group][edge]
            ramps[edge] = slew / SLEW_SPAN
            delays[edge] = delay - INPUT_BRIDGE_DELAY - COSIM_DELAY - ramps[edge] / 2
            if delays[edge] < 1e-12:
                sys.exit(f"{corner} {group} {edge}: delay {delay:.3g} is shorter than its bridges")
        lines.append(f".model sar_ctrl_{group} d_buffer (rise_delay={delays['rise']:.4g} "
                     f"fall_delay={delays['fall']:.4g} input_load=1e-15)")
        lines.append(f".model sar_ctrl_{group}_out dac_bridge (out_low=0 out_high={vdd:g} "
                     f"out_undef={vdd / 2:g} input_load=1e-15 "
                     f"t_rise={ramps['rise']:.4g} t_fall={ramps['fall']:.4g})")
    path = os.path.join(BUILD, f"bridges_{corner}.inc")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    if not os.path.exists(NETLIST):
        sys.exit(f"{NETLIST} is missing, run the synthesis first")
    summary = ["corner group rise_ps fall_ps rise_slew_ps fall_slew_ps"]
    for corner, (cell_lib, vdd) in CORNERS.items():
        liberty = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", cell_lib + ".lib")
        table = summarise(parse(run_sta(liberty)))
        print(write_include(corner, cell_lib, vdd, table))
        for group in GROUPS:
            (rise, rise_slew), (fall, fall_slew) = table[group]["rise"], table[group]["fall"]
            summary.append(f"{corner} {group} {rise * 1e12:.1f} {fall * 1e12:.1f} "
                           f"{rise_slew * 1e12:.1f} {fall_slew * 1e12:.1f}")
    with open(os.path.join(BUILD, "bridge_delays.txt"), "w") as handle:
        handle.write("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
