"""Reset test of the routed sar_ctrl netlist with the kit's cell models, in Icarus."""
import os
import subprocess
import sys
from pathlib import Path

from logic_bench import BenchError, figures_of, icarus

NETLIST = Path("build/flow/sar_ctrl_routed.v")
BENCH = Path("benches/logic/tb_reset.sv")
FIGURES = ("checks", "unknown_outputs")


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"{model} is missing")
    return models


def read_log(text):
    """Figures of the reset test's log, which must have checked some output."""
    found = figures_of(text, FIGURES, "test")
    if found["checks"] == 0:
        raise BenchError("the test checked no output")
    return found


def run(folder, netlist=NETLIST):
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing, run make flow first")
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "tb_reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "tb_reset", str(BENCH), str(netlist)]
    for model in cell_models():
        command += ["-l", str(model)]
    # Icarus prints a "sorry" line for each edge-sensitive ifnone path of the cell models.
    log = icarus(folder, command, ["vvp", "-n", str(binary)])
    return read_log(log)

def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "build/logic_reset"))
    try:
        found = run(folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
