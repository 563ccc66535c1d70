"""settle: trimmed, error 800 ns after phi2 rises against the end of the same phi2 held."""

from whole import main, run, trimmed_code


def bench(corner):
    code = trimmed_code(corner).code
    found = run(corner, "settle", "benches/settle.sp", ["error_pct"], params={"code": code})
    yield "error_pct", found["error_pct"]


if __name__ == "__main__":
    main(bench)
