"""ripple_isolation: output shift under ripple with one group of blocks on a clean supply at a time.

Usage: ripple_isolation.py [--design before,now,dir:PATH] [--phase fall_10ns,rise_10ns] [--group ...]
"""

import argparse
import re
import subprocess
import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lib.whole import ROOT, SimulationError, deck, main, run_text  # noqa: E402
from ripple import EDGES, RIPPLE_V, check_open, ripple_delay, run_parallel  # noqa: E402

# the design as committed before the driver rail, rebuilt from git without touching the tree
BEFORE = "de9d3f1"
TEMPLATE = "design/ripple_isolation.sp"
NEED = ["vout", "t_open", "t_hold", "dvbe_open", "dvbe_hold", "vbe_hold", "ve_hold", "vsum_hold",
        "dvbe_swing", "vbe_swing"]
# pins of the analog top added after that design, in their order
LATER_PINS = ["reset", "pd", "park"]
# mid code, because the shift barely depends on the trim
CODE = 16

# groups by the leaf cells that they take off the ripple; drivers and wells are rails
GROUPS = {
    "bias": ["ptat_bias", "vbe_gen"],
    "vcm": ["vcm_gen"],
    "ota": ["fd_ota"],
    "drivers": [],
    "wells": [],
}
# the worst phase of the 20-phase sweep at tt, and the two phases of the first runs
PHASES = ["fall_20ns", "fall_10ns", "rise_10ns"]


def instances(top):
    """The top's lines with continuations joined, as (text, nodes, cell) or (text, None, None)."""
    joined = []
    for line in top:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    parsed = []
    for line in joined:
        words = line.split("$")[0].split()
        if words and words[0][0] in "Xx":
            parsed.append((words[0], words[1:-1], words[-1]))
        else:
            parsed.append((line, None, None))
    return parsed


def render(parsed):
    return [text if nodes is None else " ".join([text, *nodes, cell]) for text, nodes, cell in parsed]


def split_filter(parsed, rail):
    """Feed the filter branch that makes rail from the clean supply and leave the other on vdd."""
    for index, (name, nodes, cell) in enumerate(parsed):
        if nodes is not None and rail in nodes and "vdd" in nodes and cell == "supply_filter":
            outputs = [node for node in nodes if node not in ("vdd", "vss")]
            clean = [("vclean" if node == "vdd" else
                      node if node in ("vss", rail) else f"{node}_spare") for node in nodes]
            parsed[index] = (name, [f"{rail}_spare" if node == rail else node for node in nodes], cell)
            parsed.insert(index + 1, (f"{name}_clean", clean, cell))
            if len(outputs) < 2:
                raise SimulationError(f"{name} has no second rail to keep on vdd")
            return parsed
    raise SimulationError(f"no supply_filter instance makes {rail} from vdd")


def clean_top(top, group):
    """The scbandgap subcircuit with one group's supply taken from vclean."""
    parsed = instances(top)
    if group == "none":
        return render(parsed)
    if GROUPS[group]:
        found = False
        for index, (name, nodes, cell) in enumerate(parsed):
            if nodes is not None and cell in GROUPS[group]:
                parsed[index] = (name, ["vclean" if node == "vdd" else node for node in nodes], cell)
                found = True
        if not found:
            raise SimulationError(f"no instance of {', '.join(GROUPS[group])} in the top")
        return render(parsed)

    if group == "drivers":
        rails = {nodes[0] for name, nodes, cell in parsed if cell == "level_shifter"}
    else:
        cores = [nodes for name, nodes, cell in parsed if cell == "sc_core"]
        rails = {"vwell" if cores and "vwell" in cores[0] else "vdd"}
    if len(rails) != 1:
        raise SimulationError(f"{group}: expected one rail, found {sorted(rails)}")
    rail = rails.pop()
    if rail != "vdd":
        return render(split_filter(parsed, rail))
    for index, (name, nodes, cell) in enumerate(parsed):
        if nodes is not None and ((group == "drivers" and cell == "level_shifter")
                                  or (group == "wells" and cell == "sc_core")):
            parsed[index] = (name, ["vclean" if node == "vdd" else node for node in nodes], cell)
    return render(parsed)


def design_source(corner, design):
    """(top lines, netlist path) of one design."""
    if design == "now":
        return (ROOT / "spice/scbandgap.spice").read_text().splitlines(), corner.netlist
    if design == "before":
        folder = corner.folder / "before"
        folder.mkdir(exist_ok=True)
        names = subprocess.run(["git", "-C", str(ROOT), "ls-tree", "--name-only", BEFORE, "spice/"],
                               capture_output=True, text=True, check=True).stdout.split()
        texts = {Path(name).name: subprocess.run(["git", "-C", str(ROOT), "show", f"{BEFORE}:{name}"],
                                                 capture_output=True, text=True, check=True).stdout
                 for name in names if name.endswith(".spice")}
    elif design.startswith("dir:"):
        source = ROOT / design[4:]
        folder = corner.folder / re.sub(r"\W", "_", design[4:])
        folder.mkdir(exist_ok=True)
        texts = {path.name: path.read_text() for path in sorted(source.glob("*.spice"))}
    else:
        raise SimulationError(f"unknown design {design}")
    if "scbandgap.spice" not in texts:
        raise SimulationError(f"{design} has no scbandgap.spice")
    top = with_later_pins(texts.pop("scbandgap.spice").splitlines())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(texts[name] for name in sorted(texts)) + "\n")
    return top, netlist


def with_later_pins(top):
    """An older top given the reset and power-down pins that benches/macro.inc passes, left open."""
    header = next(i for i, line in enumerate(top) if re.match(r"\.subckt\s+scbandgap\s", line))
    words = top[header].split()
    previous = "phi2d"
    for pin in LATER_PINS:
        if pin not in words:
            words.insert(words.index(previous) + 1, pin)
        previous = pin
    top[header] = " ".join(words)
    return top


def isolation_deck(corner, top, netlist, group, params):
    """The isolation deck, with the top replaced by its copy for the group."""
    text = deck(corner, TEMPLATE, params=params).splitlines()
    start = next(i for i, line in enumerate(text) if re.match(r"\.subckt\s+scbandgap\s", line))
    end = next(i for i, line in enumerate(text) if re.match(r"\.ends\s+scbandgap", line))
    head = [re.sub(r"^\.include .*", f".include {netlist}", line)
            if line.strip() == f".include {corner.netlist}" else line for line in text[:start]]
    return "\n".join(head + clean_top(top, group) + text[end + 1:]) + "\n"


def parse(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", default="before,now")
    parser.add_argument("--phase", default=",".join(PHASES))
    parser.add_argument("--group", default=",".join(["none", *GROUPS]))
    return parser.parse_args(argv)


def bench(corner, argv=None):
    options = parse(argv)
    for design in options.design.split(","):
        top, netlist = design_source(corner, design)
        label = re.sub(r"\W", "_", design.replace("dir:", ""))
        reference = run_text(corner, f"iso_{label}_still",
                             isolation_deck(corner, top, netlist, "none",
                                            {"code": CODE, "ripple_amp": 0, "ripple_delay": 0}),
                             NEED)
        t_open = reference["t_open"]
        # phi1 falls 16 clocks, exactly ten ripple periods, before phi2
        if abs(t_open - reference["t_hold"] - 1e-6) > 20e-9:
            raise SimulationError(f"{label}: the auto-zero switch opened "
                                  f"{(t_open - reference['t_hold']) * 1e9:.1f} ns before the adc switch")
        yield f"{label}_vout_v", reference["vout"]

        cases = []
        for phase in options.phase.split(","):
            edge, after = phase.split("_")
            after = float(after.removesuffix("ns")) * 1e-9
            if edge not in EDGES:
                raise SimulationError(f"unknown edge in {phase}")
            delay = f"{ripple_delay(t_open, edge, after):.5e}"
            for group in options.group.split(","):
                if group != "none" and group not in GROUPS:
                    raise SimulationError(f"unknown group {group}")
                name = f"iso_{label}_{phase}_{group}"
                cases.append((name, phase, group,
                              isolation_deck(corner, top, netlist, group,
                                             {"code": CODE, "ripple_amp": RIPPLE_V,
                                              "ripple_delay": delay})))
        calls = [partial(run_text, corner, name, text, NEED) for name, phase, group, text in cases]
        for (name, phase, group, _), found in zip(cases, run_parallel(calls)):
            check_open(name, found, t_open)
            key = f"{label}_{phase}_{group}"
            yield f"{key}_mv", (found["vout"] - reference["vout"]) * 1e3
            yield f"{key}_dvbe_uv", (found["dvbe_open"] - reference["dvbe_open"]) * 1e6
            yield f"{key}_dvbe_hold_uv", (found["dvbe_hold"] - reference["dvbe_hold"]) * 1e6
            yield f"{key}_vbe_hold_uv", (found["vbe_hold"] - reference["vbe_hold"]) * 1e6
            yield f"{key}_ve_hold_uv", (found["ve_hold"] - reference["ve_hold"]) * 1e6
            yield f"{key}_vsum_hold_uv", (found["vsum_hold"] - reference["vsum_hold"]) * 1e6
            yield f"{key}_dvbe_swing_uv", found["dvbe_swing"] * 1e6
            yield f"{key}_vbe_swing_uv", found["vbe_swing"] * 1e6


if __name__ == "__main__":
    main(lambda corner: bench(corner, sys.argv[1:]))
