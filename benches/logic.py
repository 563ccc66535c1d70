"""logic: phase_gen's testbench and reset test in Icarus, on the RTL or on a gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# figure printed by each testbench, as logic.NAME
BENCHES = [("failures", "phase_gen_tb"), ("reset_unknowns", "phase_gen_reset_tb")]


class BenchError(Exception):
    pass


def figure(output, name):
    """Return the count that a testbench printed as 'logic.NAME = N', exactly once."""
    key = f"logic.{name}"
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(key)]
    if not lines:
        raise BenchError(f"no line {key}")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines {key}")
    match = re.fullmatch(rf"{re.escape(key)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0]}")
    return int(match.group(1))


def design(netlist):
    """Return the defines and sources of phase_gen, as RTL or as a netlist with the kit's cell models."""
    if netlist is None:
        return [], [ROOT / "rtl/phase_gen.sv"]

    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing {source}")

    # the functional models delay every flop by UNIT_DELAY and their gates by nothing, so the
    # outputs change 1 ns after the clock edge and never race the testbench's samples
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], sources


def run(command, log):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as failure:
        raise BenchError(f"{command[0]}: {failure}") from failure
    transcript = result.stdout + result.stderr
    log.write_text(transcript)
    sys.stderr.write(transcript)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="gate-level netlist of phase_gen in sky130_fd_sc_hd cells")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        defines, sources = design(args.netlist)
        for name, top in BENCHES:
            image = folder / f"{top}.vvp"
            run(["iverilog", "-g2012", *defines, "-s", top, "-o", image, ROOT / f"rtl/tb/{top}.sv", *sources],
                folder / f"{top}.compile.log")
            output = run(["vvp", "-n", image], folder / f"{top}.log")
            figures.append((name, figure(output, name)))
    except BenchError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
