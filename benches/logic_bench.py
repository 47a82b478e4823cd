"""Self-checking bench of sar_ctrl around the real-number model, in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["benches/logic/tb_model.sv", "model/skewtrim_model.sv", "rtl/sar_ctrl.sv"]
CODES = 32
VREF = 0.8

# Delays fall by 10 ps a code, ten times the converter's step, so that a word sampled
# at a neighbouring code differs often enough for the bench to see it.
DELAY_CODE_0 = 400e-12
DELAY_STEP = 10e-12

FIGURES = ("words", "failures")


class BenchError(RuntimeError):
    pass


def parameters():
    """Ideal parameters in the model's file format: equal gains, no offset or skew, noise off."""
    lines = [f"vref {VREF:g}"]
    for side in "ab":
        lines += [f"gain_{side} 1", f"offset_{side} 0", f"skew_{side} 0"]
    lines += ["noise_sample 0", "noise_compare 0"]
    for side in "ab":
        lines += [f"delay_{side}_{code} {DELAY_CODE_0 - DELAY_STEP * code:.6e}" for code in range(CODES)]
    return "\n".join(lines) + "\n"


def figures_of(text, names, what):
    """Whole-number figures of an Icarus log; each must appear once, after the run finished."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)\s*$", text, flags=re.M)
        if len(values) != 1:
            raise BenchError(f"the log holds {len(values)} lines of {name}")
        found[name] = int(values[0])
    if not re.search(r"\$finish called", text):
        raise BenchError(f"the {what} did not reach its end")
    return found


def read_log(text):
    """Figures of the bench's log, which must have checked some word."""
    found = figures_of(text, FIGURES, "bench")
    if found["words"] == 0:
        raise BenchError("the bench checked no word")
    return found


def icarus(folder, compile_command, run_command):
    """Compile and run an Icarus bench in folder, keeping both logs there; the run's output."""
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr[-2000:])
    simulated = subprocess.run(run_command, capture_output=True, text=True, timeout=600)
    log = simulated.stdout + simulated.stderr
    (folder / "run.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with status {simulated.returncode}:\n" + log[-2000:])
    return log


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "logic_params.txt"
    params.write_text(parameters())
    binary = folder / "tb_model.vvp"
    log = icarus(folder, ["iverilog", "-g2012", "-o", str(binary), "-s", "tb_model", *SOURCES],
                 ["vvp", "-n", str(binary), f"+params={params}", "+noise=0"])
    return read_log(log)

def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    try:
        found = run(folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    log = (folder / "run.log").read_text()
    for line in log.split("\n"):
        if line.startswith("FAIL"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
