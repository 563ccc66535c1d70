"""ripple: trimmed, worst shift of the sampled output over eight ripple phases."""

from whole import SimulationError, main, run, trimmed_code
from measures import worst_deviation

RIPPLE_V = 0.1
PERIOD = 100e-9
# midpoints of the rising and falling edges after the pulse delay
EDGES = {"rise": 0.5e-9, "fall": 50.5e-9}
# the switch opens this long after a ripple edge
AFTER_EDGE = [2e-9, 5e-9, 10e-9, 25e-9]


def bench(corner):
    code = trimmed_code(corner).code
    reference = run(corner, "ripple_none", "benches/ripple.sp", ["vout", "t_open"],
                    params={"code": code, "ripple_amp": 0, "ripple_delay": 0})
    t_open = reference["t_open"]
    yield "vout_no_ripple_v", reference["vout"]

    outputs = []
    for edge, midpoint in EDGES.items():
        for after in AFTER_EDGE:
            delay = (t_open - after - midpoint) % PERIOD
            name = f"ripple_{edge}_{after * 1e9:g}ns"
            found = run(corner, name, "benches/ripple.sp", ["vout", "t_open"],
                        params={"code": code, "ripple_amp": RIPPLE_V,
                                "ripple_delay": f"{delay:.5e}"})
            # the ripple moves the switch edge a little, but the phase must still be the one asked for
            if abs(found["t_open"] - t_open) > 1e-9:
                raise SimulationError(f"{name}: the switch opened at {found['t_open']:.4e} s, "
                                      f"{(found['t_open'] - t_open) * 1e9:.2f} ns from the reference")
            outputs.append(found["vout"])
            yield f"shift_{edge}_{after * 1e9:g}ns_mv", (found["vout"] - reference["vout"]) * 1e3

    worst, _ = worst_deviation(outputs, reference["vout"])
    yield "delta_mv", worst * 1e3


if __name__ == "__main__":
    main(bench)
