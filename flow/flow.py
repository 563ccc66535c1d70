"""flow: phase_gen through the stock ORFS flow on sky130hd, then timed at its slow and fast corners."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "phase_gen.sdc"
CORNERS = ("slow", "fast")

TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

# a driver with no net or no load, such as a clock-tree dummy load or the unused sum
# of a half adder, has nothing to annotate
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set unannotated 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} continue
  set pin [get_pins -quiet $name]
  if {{$pin ne ""}} {{
    set net [get_nets -quiet -of_objects $pin]
    if {{$net in {{"" NULL}}}} continue
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {{$loads eq "" && [get_ports -quiet -of_objects $net] eq ""}} continue
  }}
  incr unannotated
}}
puts "unannotated drivers $unannotated"

with_output_to_variable problems {{ check_setup -verbose }}
puts $problems
puts "constraint warnings [regexp -all -line {{^Warning}} $problems]"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 5 -digits 3 -fields {{slew cap fanout}}
"""


class FlowError(RuntimeError):
    """A flow step, report or figure that failed or can't be read."""


def work_home():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME does not hold ORFS: {home!r}")
    return Path(home)


def flow_environment():
    environment = dict(os.environ)
    # abc has hung here under other temporary directories
    environment["TMPDIR"] = "/tmp"
    # ORFS makes some files as side effects of a step, so it runs serially: called
    # from the project's make -k -j, it would inherit the jobserver and -k from these
    for name in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL", "MAKEFILES"):
        environment.pop(name, None)
    return environment


def make_command(work, *targets):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def flow_variables(work, names):
    """Values of ORFS variables as the flow sees them with this configuration."""
    result = subprocess.run(make_command(work, "-s", *(f"print-{name}" for name in names)),
                            capture_output=True, text=True, env=flow_environment())
    if result.returncode != 0:
        raise FlowError(f"ORFS can't read {CONFIG}:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"ORFS gives no value for {', '.join(missing)}")
    return values


# final netlist

def final_netlist(work=None):
    """Routed gate-level Verilog of phase_gen, for the logic bench's --netlist."""
    work = work_home() if work is None else Path(work)
    return Path(flow_variables(work, ["RESULTS_DIR"])["RESULTS_DIR"]) / "6_final.v"


# report parsing

def drc_violations(text):
    """Number of markers in a detailed-route DRC report, which is empty when routing is clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"DRC report line {number} is not a violation: {line!r}")
    return count


def route_log_violations(text):
    """Violations left after the last detailed-route iteration, from the route log."""
    if "DRT-0198" not in text:
        raise FlowError("route log has no end of detailed routing (DRT-0198)")
    counts = [line for line in text.splitlines() if "DRT-0199" in line]
    if not counts:
        raise FlowError("route log has no violation count (DRT-0199)")
    last = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", counts[-1])
    if not last:
        raise FlowError(f"route log's last violation count can't be read: {counts[-1]!r}")
    return int(last.group(1))


def route_violations(report_text, log_text):
    markers = drc_violations(report_text)
    logged = route_log_violations(log_text)
    if markers != logged:
        raise FlowError(f"DRC report holds {markers} violations, the route log {logged}")
    return markers


def timing_figures(text):
    """Setup and hold worst slack in ns from one corner's timing session."""
    figures = {}
    for key, pattern in (("setup", r"^worst slack max (\S+)$"), ("hold", r"^worst slack min (\S+)$"),
                         ("unannotated", r"^unannotated drivers (\S+)$"),
                         ("warnings", r"^constraint warnings (\S+)$")):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing log has {len(found)} lines for {key}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"timing log's {key} is not a number: {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) > 1e4:
            raise FlowError(f"timing log's {key} is {found[0]}, so some path is unconstrained")
        figures[key] = value
    if figures.pop("unannotated"):
        raise FlowError("timing ran with nets that the SPEF does not annotate")
    if figures.pop("warnings"):
        raise FlowError("check_setup finds the constraints incomplete")
    return figures


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# flow and timing

def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        for targets in (["clean_all"], []):
            result = subprocess.run(make_command(work, *targets), stdout=stream, stderr=subprocess.STDOUT,
                                    env=flow_environment())
            if result.returncode != 0:
                tail = "".join(log.read_text(errors="replace").splitlines(True)[-30:])
                raise FlowError(f"ORFS stopped with status {result.returncode}, see {log}:\n{tail}")


def time_corner(work, corner, liberty, results):
    script = work / f"timing_{corner}.tcl"
    log = work / f"timing_{corner}.log"
    script.write_text(TIMING_TCL.format(liberty=liberty, odb=results / "6_final.odb", sdc=SDC,
                                        spef=results / "6_final.spef"))
    for needed in (Path(liberty), results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped with status {result.returncode}, see {log}")
    return timing_figures(result.stdout)


def netlist_bench(work, netlist):
    """phase_gen's testbench and reset test on the flow's netlist, with the kit's cell models."""
    folder = work / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--netlist", str(netlist)],
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"logic bench on the netlist stopped with status {result.returncode}: "
                        f"{result.stderr.strip()[-300:]}")
    return netlist_figures(result.stdout)


def netlist_figures(text):
    """The logic bench's two counts, each printed exactly once."""
    figures = {}
    for name in ("failures", "reset_unknowns"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"logic bench printed {len(found)} lines '{name} = N'")
        figures[name] = int(found[0])
    return figures


def main():
    work = work_home()
    run_flow(work)
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    paths = flow_variables(work, names)
    results = Path(paths["RESULTS_DIR"])

    violations = route_violations(read_report(Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt"),
                                  read_report(Path(paths["LOG_DIR"]) / "5_2_route.log"))

    # one corner's Liberty in each session, so that no clock latency mixes corners
    slack = {}
    for corner in CORNERS:
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, expected one")
        slack[corner] = time_corner(work, corner, libraries[0], results)

    netlist = final_netlist(work)
    if not netlist.is_file():
        raise FlowError(f"missing final netlist {netlist}")
    logic = netlist_bench(work, netlist)

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}")
    print(f"netlist_failures = {logic['failures']}")
    print(f"netlist_reset_unknowns = {logic['reset_unknowns']}")
    print(f"final netlist: {netlist}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
