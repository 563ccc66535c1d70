"""cycling: ten power-down and wake cycles in one run, trimmed, each wake judged as the wake rows are."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lib.whole import SimulationError, add_control, deck, main, run, run_text, trimmed_code  # noqa: E402
from lib.measures import MeasureError, largest, settle_time  # noqa: E402
from lib.recovery import TOLERANCE, WAKE_TERMINALS, samples, well_lines  # noqa: E402

# en low for each off time plus up to a frame, so that every off time from 2 us to 200 us occurs;
# the edges sit off the clock grid and the on time leaves 25 us for each wake
OFF_US = [2, 200, 3, 100, 5, 50, 7, 30, 10, 20]
ON_US = 26.0
FIRST_FALL_US = 6.013
EDGE_OFFSETS_US = [0.0, 0.017, 0.029, 0.041, 0.007, 0.053, 0.023, 0.011, 0.047, 0.031]


def edges():
    """en fall and rise instants of each cycle, in seconds."""
    falls, rises = [], []
    fall = FIRST_FALL_US
    for off, offset in zip(OFF_US, EDGE_OFFSETS_US):
        rise = fall + off + 1.0 + offset
        falls.append(fall * 1e-6)
        rises.append(rise * 1e-6)
        fall = rise + ON_US
    return falls, rises


def en_source(falls, rises):
    points = ["0 {vdd_logic}"]
    for fall, rise in zip(falls, rises):
        points += [f"{fall:.6e} {{vdd_logic}}", f"{fall + 2e-9:.6e} 0",
                   f"{rise:.6e} 0", f"{rise + 2e-9:.6e} {{vdd_logic}}"]
    return "Ven en_src 0 pwl(" + " ".join(points) + ")"


def bench(corner):
    code = trimmed_code(corner).code
    falls, rises = edges()
    stop = rises[-1] + ON_US * 1e-6

    params = {"code": code, "vdd_start": f"{corner.vdd:g}", "t_release": "3e-07",
              "t_from": "3e-07", "run_after": f"{stop - 3e-7:.6e}"}
    terminals = WAKE_TERMINALS
    saves, lines = well_lines(terminals)
    for index in range(1, len(falls) + 1):
        lines += [f"meas tran t_off_{index} when v(xmacro.pdl)=$&half rise={index}",
                  f"meas tran t_on_{index} when v(xmacro.pdl)=$&half fall={index}",
                  f'echo "pd_rise_{index}_s = $&t_off_{index}"',
                  f'echo "pd_fall_{index}_s = $&t_on_{index}"']
    text = add_control(deck(corner, "benches/startup.sp", params=params), before=saves, after=lines)
    source = [line for line in text.splitlines() if line.startswith("Ven en_src")]
    if len(source) != 1:
        raise SimulationError("the deck has no single en source to replace")
    text = text.replace(source[0], en_source(falls, rises))

    need = [f"pd_{edge}_{index}_s" for index in range(1, len(falls) + 1) for edge in ("rise", "fall")]
    need += [f"well_{name}_v" for name in terminals]
    found = run_text(corner, "cycling", text, need)
    reference = run(corner, "cycling_reference", "benches/vref.sp", ["vout"],
                    params={"code": code, "sample": 2})["vout"]
    yield "reference_v", reference

    times, values = samples(found)
    misses = 0
    worst = 0.0
    for index, (rise, fall) in enumerate(zip(rises, falls[1:] + [stop]), start=1):
        yield f"off_{index}_us", (found[f"pd_fall_{index}_s"] - found[f"pd_rise_{index}_s"]) * 1e6
        window = [(time, value) for time, value in zip(times, values) if rise < time < fall]
        try:
            wake = settle_time([time for time, _ in window], [value for _, value in window],
                               reference, TOLERANCE, rise)
        except MeasureError as failure:
            print(f"cycle {index}: does not settle within {TOLERANCE * 1e3:g} mV: {failure}",
                  file=sys.stderr)
            misses += 1
            continue
        worst = max(worst, wake)
        if wake > 20e-6:
            misses += 1
        yield f"wake_{index}_us", wake * 1e6

    name, bias = largest({name: found[f"well_{name}_v"] for name in terminals})
    print(f"largest forward bias over the cycles: {name}, {bias:.3f} V", file=sys.stderr)
    yield "well_bias_v", bias
    yield "wake_max_us", worst * 1e6
    yield "misses", misses


if __name__ == "__main__":
    main(bench)
