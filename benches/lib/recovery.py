"""Recovery runs of the whole circuit: start-ups and wakes, their phi2 samples and the wells meanwhile."""

import sys

from .measures import MeasureError, largest, settle_time
from .whole import SimulationError, add_control, deck, run_text

TOLERANCE = 1e-3

# every net of sc_core that a pmos drain or source touches, as probed in the macro
WELL = "xmacro.xcore.vwell"
TERMINALS = {
    "sump": "xmacro.xcore.sump",
    "sumn": "xmacro.xcore.sumn",
    "outp": "vrefp",
    "outn": "vrefn",
    "vb1": "xmacro.xcore.vb1",
    "vb2": "xmacro.xcore.vb2",
    "ve": "xmacro.xcore.ve",
    "vcm": "vcm",
    **{plate: f"xmacro.xcore.xcore.{plate}" for plate in
       ["cfp", "cfn", "ctp", "ctn"] + [f"t{side}{bit}" for side in "pn" for bit in range(5)]},
}
CORE_TERMINALS = {name: (node, WELL) for name, node in TERMINALS.items()}
CMC = "xmacro.xcore.xota.cmc"

# every pmos drain and source of fd_ota against its own well, which is vdd or the device's source
OTA = "xmacro.xcore.xota"
OTA_TERMINALS = {
    **{f"ota_{node}": (f"{OTA}.xcore.{node}", "vdd") for node in ["ref_a", "ref_c", "vcp", "fold_p", "fold_n"]},
    **{f"ota_{node}": (f"{OTA}.xcmfb.{node}", "vdd") for node in ["bot_p", "bot_n"]},
    "ota_vbp": (f"{OTA}.xcore.vbp", f"{OTA}.xcore.ref_a"),
    "ota_vcn": (f"{OTA}.xcore.vcn", f"{OTA}.xcore.ref_c"),
    "ota_outp": ("vrefp", f"{OTA}.xcore.fold_p"),
    "ota_outn": ("vrefn", f"{OTA}.xcore.fold_n"),
    "ota_outp_vdd": ("vrefp", "vdd"),
    "ota_outn_vdd": ("vrefn", "vdd"),
    "ota_vcm": ("vcm", "vdd"),
}
WAKE_TERMINALS = {**CORE_TERMINALS, **OTA_TERMINALS}

# Wakes at steady vdd, each sampled for 25 us after en rises. wake_2us goes off at the frame boundary
# after en falls, near 2.25 us, and wakes 2 us later. The bounding wakes start in the off state, which
# the operating point gives while rst_n and en are both low, with the nodes that would float in an
# unclamped off state set to a rail; en rises off the clock grid, once reset has been released.
WAKE_AFTER = 25e-6
WAKES = {
    "wake_2us": {"t_release": "3e-07", "en_off": "5e-07", "en_on": "4.27e-06"},
    "wake_high": {"t_release": "3e-07", "en_start": "0", "en_off": "1e-09", "en_on": "4.1e-07"},
    "wake_low": {"t_release": "3e-07", "en_start": "0", "en_off": "1e-09", "en_on": "4.1e-07"},
}
FLOATING = ["xmacro.xcore.sump", "xmacro.xcore.sumn", "vrefp", "vrefn", CMC]
WAKE_STATES = {
    "wake_high": {**{node: "vdd" for node in FLOATING}, "xmacro.xcore.ve": "vss"},
    "wake_low": {**{node: "vss" for node in FLOATING}, "xmacro.xcore.ve": "vss"},
}
# a wake run must show at least this many phi2 samples for its last three to be judged
WAKE_SAMPLES = 6


def well_lines(terminals):
    """Control lines that print each terminal's largest excess over its well and when it occurs."""
    nodes = {WELL, CMC, "xmacro.pdl"} | {node for pair in terminals.values() for node in pair}
    saves = ["save " + " ".join(f"v({node})" for node in sorted(nodes))]
    lines = [f"meas tran cmc_release find v({CMC}) at=$&t_release",
             'echo "cmc_release_v = $&cmc_release"',
             f"let cmc_end = v({CMC})[length(time)-1]",
             'echo "cmc_end_v = $&cmc_end"']
    for name, (node, well) in terminals.items():
        lines += [f"let excess = v({node})-v({well})",
                  "let excess_max = vecmax(excess)",
                  "let at_max = excess ge excess_max",
                  "let excess_t = vecmax(at_max*time)",
                  f'echo "well_{name}_v = $&excess_max"',
                  f'echo "well_{name}_t_s = $&excess_t"']
    return saves, lines


def initial_conditions(text, state, corner):
    """A finished deck with its nodes set to the given rails in the operating point."""
    levels = {"vdd": corner.vdd, "vss": 0.0}
    lines = [f".ic v({node})={levels[level]:g}" for node, level in state.items()]
    head, tail = text.split("\n.control\n", 1)
    return "\n".join([head, *lines, ".control", tail])


def wake_run(corner, code, label):
    """One wake of benches/startup.sp, with the wells of sc_core and fd_ota."""
    params = {"code": code, "vdd_start": f"{corner.vdd:g}", **WAKES[label]}
    params.update(t_from=params["en_on"], run_after=f"{WAKE_AFTER:g}")
    saves, lines = well_lines(WAKE_TERMINALS)
    need = ["t_release_s", "cmc_release_v", "cmc_end_v"]
    need += [f"well_{name}_{unit}" for name in WAKE_TERMINALS for unit in ("v", "t_s")]
    if label == "wake_2us":
        # charge from vdd over the 20 us after en rises, for the average current of a duty cycle
        wake_end = float(params["en_on"]) + 20e-6
        saves.append("save i(vdd)")
        lines += ["meas tran t_off when v(xmacro.pdl)=$&half rise=1", 'echo "t_off_s = $&t_off"',
                  f"meas tran q_wake integ i(vdd) from={params['en_on']} to={wake_end:g}",
                  "let wake_charge = -q_wake*1e9", 'echo "wake_charge_nc = $&wake_charge"']
        need += ["t_off_s", "wake_charge_nc"]
    text = add_control(deck(corner, "benches/startup.sp", params=params), before=saves, after=lines)
    if label in WAKE_STATES:
        text = initial_conditions(text, WAKE_STATES[label], corner)
    return run_text(corner, f"startup_{label}", text, need)


def samples(found):
    """Times and values of the phi2 samples that a recovery run printed."""
    times = [value for name, value in found["lines"] if name == "sample_t_s"]
    values = [value for name, value in found["lines"] if name == "sample_v_v"]
    return times, values


def wake_figures(wakes, reference, failures, summary):
    """Each wake's time from its en edge and the largest forward bias of sc_core and fd_ota.

    The worst of the given wakes is printed as SUMMARY_us and SUMMARY_well_bias_v.
    """
    times_found = {}
    for label, found in wakes.items():
        times, values = samples(found)
        start = float(WAKES[label]["en_on"])
        if len(times) < WAKE_SAMPLES:
            raise SimulationError(f"startup_{label}: {len(times)} phi2 samples after the wake, "
                                  f"fewer than {WAKE_SAMPLES}")
        yield f"last_error_{label}_mv", (values[-1] - reference) * 1e3
        if "t_off_s" in found:
            yield f"{label}_off_us", (start - found["t_off_s"]) * 1e6
            yield f"{label}_charge_nc", found["wake_charge_nc"]
        try:
            times_found[label] = settle_time(times, values, reference, TOLERANCE, start)
        except MeasureError as failure:
            failures.append(f"startup_{label} does not settle within {TOLERANCE * 1e3:g} mV: {failure}")
            continue
        yield f"{label}_us", times_found[label] * 1e6

    excess = {(label, name): found[f"well_{name}_v"]
              for label, found in wakes.items() for name in WAKE_TERMINALS}
    for label in wakes:
        _, worst = largest({name: value for (run_label, name), value in excess.items()
                            if run_label == label})
        yield f"well_bias_{label}_v", worst
    (label, name), worst = largest(excess)
    at = wakes[label][f"well_{name}_t_s"]
    print(f"largest forward bias in the wakes: {name}, {worst:.3f} V at {at * 1e6:.2f} us "
          f"in the {label} run", file=sys.stderr)
    yield f"{summary}_well_bias_v", worst
    if len(times_found) == len(wakes):
        yield f"{summary}_us", max(times_found.values()) * 1e6
