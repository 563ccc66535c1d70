"""startup: trimmed, recovery from power-up, from a long reset and from the bounding off states, and the wells."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from lib.whole import SimulationError, add_control, deck, main, run, run_text, trimmed_code
from lib.measures import MeasureError, largest, settle_time
from lib.recovery import CORE_TERMINALS, TERMINALS, TOLERANCE, samples, wake_figures, wake_run, well_lines

import production

# every run ends 40 us after reset release, which gives 20 phi2 samples
SAMPLES = 20
# a shared machine can run fewer of the decks at once; the longest run sets the wall time
PARALLEL = int(os.environ.get("STARTUP_PARALLEL", "3"))

# the long reset starts from the reset operating point at steady vdd, which fd_ota's reset clamps define
RUNS = {
    "1us": {"ramp": "1e-06"},
    "10us": {"ramp": "1e-05"},
    "long_reset": {"t_release": "3e-07"},
}
BOUNDING_WAKES = ["wake_high", "wake_low"]


def startup_run(corner, code, label):
    params = {"code": code, **RUNS[label]}
    if label == "long_reset":
        params["vdd_start"] = f"{corner.vdd:g}"
    saves, lines = well_lines(CORE_TERMINALS)
    text = add_control(deck(corner, "benches/startup.sp", params=params), before=saves, after=lines)
    need = ["t_release_s", "cmc_release_v", "cmc_end_v"]
    need += [f"well_{name}_{unit}" for name in TERMINALS for unit in ("v", "t_s")]
    return run_text(corner, f"startup_{label}", text, need)


def bench(corner):
    code = trimmed_code(corner).code

    # The settled value comes from a separate run that must be in its working state. The recovery
    # runs are the longest of the bench, so they start first.
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        pending = {label: pool.submit(startup_run, corner, code, label) for label in RUNS}
        pending_wakes = {label: pool.submit(wake_run, corner, code, label) for label in BOUNDING_WAKES}
        pending_reference = pool.submit(run, corner, "startup_reference", "benches/vref.sp", ["vout"],
                                        params={"code": code, "sample": 2})
        runs = {label: job.result() for label, job in pending.items()}
        wakes = {label: job.result() for label, job in pending_wakes.items()}
        reference = pending_reference.result()["vout"]

    target = production.Datasheet.load().target_v
    if abs(reference / target - 1) > 0.02:
        raise SimulationError(f"reference run gives {reference:.4f} V, not near the "
                              f"{target:.4f} V target, so it is not in its working state")
    yield "reference_v", reference

    failures = []
    for label, found in runs.items():
        times, values = samples(found)
        release = found["t_release_s"]
        if len(times) != SAMPLES or len(values) != SAMPLES:
            raise SimulationError(f"startup_{label}: {len(times)} phi2 samples, not {SAMPLES}")
        yield f"last_error_{label}_mv", (values[-1] - reference) * 1e3
        # the common-mode control node as reset is released and at the end of the run
        yield f"cmc_release_{label}_v", found["cmc_release_v"]
        yield f"cmc_end_{label}_v", found["cmc_end_v"]
        # the ramps release reset as vdd passes 3.0 V, so release is also where their time starts
        try:
            settled = settle_time(times, values, reference, TOLERANCE, release)
        except MeasureError as failure:
            failures.append(f"startup_{label} does not settle within {TOLERANCE * 1e3:g} mV: {failure}")
            continue
        yield f"settle_{label}_us", settled * 1e6

    excess = {(label, name): found[f"well_{name}_v"]
              for label, found in runs.items() for name in TERMINALS}
    for label in RUNS:
        _, worst = largest({name: value for (run_label, name), value in excess.items()
                            if run_label == label})
        yield f"well_bias_{label}_v", worst
    (label, name), worst = largest(excess)
    at = runs[label][f"well_{name}_t_s"]
    print(f"largest forward bias against vwell: {name}, {worst:.3f} V at {at * 1e6:.2f} us "
          f"in the {label} run", file=sys.stderr)
    yield "well_bias_v", worst
    yield "well_bias_us", at * 1e6

    # wakes from the bounding off states, timed from the en edge
    yield from wake_figures(wakes, reference, failures, "wake_bound")

    if failures:
        raise SimulationError("; ".join(failures))


if __name__ == "__main__":
    main(bench)
