"""current: mean vdd current over two whole frames, trimmed."""

from whole import main, run, trimmed_code


def bench(corner):
    code = trimmed_code(corner).code
    found = run(corner, "current", "benches/vref.sp", ["idd_ua"], params={"code": code})
    yield "idd_ua", found["idd_ua"]


if __name__ == "__main__":
    main(bench)
