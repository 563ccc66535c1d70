"""wake: trimmed, power-down at a frame boundary, 2 us off, then the wake and the wells meanwhile."""

from concurrent.futures import ThreadPoolExecutor

from lib.whole import SimulationError, main, run, trimmed_code
from lib.recovery import wake_figures, wake_run

import production


def bench(corner):
    code = trimmed_code(corner).code
    with ThreadPoolExecutor(max_workers=2) as pool:
        pending = pool.submit(wake_run, corner, code, "wake_2us")
        reference = pool.submit(run, corner, "wake_reference", "benches/vref.sp", ["vout"],
                                params={"code": code, "sample": 2}).result()["vout"]
        wake = pending.result()

    target = production.Datasheet.load().target_v
    if abs(reference / target - 1) > 0.02:
        raise SimulationError(f"reference run gives {reference:.4f} V, not near the "
                              f"{target:.4f} V target, so it is not in its working state")
    yield "reference_v", reference

    failures = []
    yield from wake_figures({"wake_2us": wake}, reference, failures, "wake")
    if failures:
        raise SimulationError("; ".join(failures))


if __name__ == "__main__":
    main(bench)
