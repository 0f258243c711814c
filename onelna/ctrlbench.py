"""Command bench of lna_ctrl: the RTL testbenches under Icarus, failures and unknown outputs."""

import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

from onelna import MeasurementError, figure, run_cli

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DESIGN = RTL / "lna_ctrl.sv"
TESTBENCH = RTL / "tb_lna_ctrl.sv"
RESET_TESTBENCH = RTL / "tb_lna_ctrl_reset.sv"
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

SEEDS = (1, 2, 3, 17, 101, 4242)
RESET_SEEDS = (1, 2, 3)
# Default timing, the shortest counts, a middle set and long counts
PARAMETER_SETS = (
    {},
    {"T_DOWN": 1, "T_WAKE": 1},
    {"T_DOWN": 3, "T_WAKE": 12},
    {"T_DOWN": 12, "T_WAKE": 64},
)
# The testbenches stop on a cycle count, so this only catches a hung simulator.
RUN_TIMEOUT = 300
MIN_ICARUS = 13


class BenchError(MeasurementError):
    """A testbench that did not compile, run or report."""


# Log parsing

def count(text, name, source="log"):
    """The integer N of the one line 'NAME = N' in TEXT."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=(.*)$", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise BenchError(f"{source}: no '{name} =' line")
    if len(values) > 1:
        raise BenchError(f"{source}: {len(values)} '{name} =' lines")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{source}: '{name} = {value}' is not a count")
    return int(value)


def total(logs, name):
    """Sum of NAME over LOGS, a list of (source, text), every log holding the line."""
    if not logs:
        raise BenchError(f"no logs to read {name} from")
    return sum(count(text, name, source) for source, text in logs)


# Icarus runs

def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")

    # Icarus 12 leaves the delayed clock of the kit's sg13g2_lgcp_1 model undriven,
    # so the gated flops would never see an edge.
    result = subprocess.run(["iverilog", "-V"], capture_output=True, text=True, timeout=60)
    version = re.search(r"Icarus Verilog version (\d+)", result.stdout + result.stderr)
    if not version:
        raise BenchError("iverilog -V gives no version")
    if int(version.group(1)) < MIN_ICARUS:
        raise BenchError(f"Icarus Verilog {version.group(1)} found, {MIN_ICARUS} or later needed")


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"no kit model {path}")
    return paths


def compile_bench(folder, name, top, sources, parameters):
    output = folder / f"{name}.vvp"
    log = folder / f"{name}.compile.log"
    overrides = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command = ["iverilog", "-g2012", "-s", top, *overrides, "-o", str(output), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog ran past {RUN_TIMEOUT} s on {top}") from None
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog exit status {result.returncode} on {top}, see {log}")
    return output


def simulate(folder, program, seed):
    log = folder / f"{program.stem}_seed{seed}.log"
    try:
        result = subprocess.run(
            ["vvp", "-n", str(program), f"+seed={seed}"], cwd=folder,
            capture_output=True, text=True, timeout=RUN_TIMEOUT, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{program.name} seed {seed} ran past {RUN_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exit status {result.returncode} on {program.name} seed {seed}, see {log}")
    if "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"{program.name} seed {seed} did not reach its end, see {log}")
    return str(log), result.stdout


def set_name(parameters):
    return "_".join(f"{key.lower()}{value}" for key, value in parameters.items()) or "default"


def run_benches(folder):
    tools()
    models = kit_models()
    for path in (DESIGN, TESTBENCH, RESET_TESTBENCH):
        if not path.is_file():
            raise BenchError(f"no file {path}")

    logs = []
    for parameters in PARAMETER_SETS:
        program = compile_bench(folder, f"tb_lna_ctrl_{set_name(parameters)}", "tb_lna_ctrl",
                                [TESTBENCH, DESIGN, *models], parameters)
        logs += [simulate(folder, program, seed) for seed in SEEDS]

    program = compile_bench(folder, "tb_lna_ctrl_reset", "tb_lna_ctrl_reset",
                            [RESET_TESTBENCH, DESIGN, *models], {})
    reset_logs = [simulate(folder, program, seed) for seed in RESET_SEEDS]
    return logs, reset_logs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.ctrlbench")
    parser.add_argument("--folder", help="output folder in place of SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set and no --folder given")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    logs, reset_logs = run_benches(folder)
    failures = total(logs + reset_logs, "failures")
    unknown_outputs = total(reset_logs, "unknown_outputs")
    return [figure("failures", failures), figure("unknown_outputs", unknown_outputs)]


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
