#!/usr/bin/env python3
"""Production trim of scbandgap at 27 C and 3.3 V."""

import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

MID_CODE = 16
CODE_MIN = 0
CODE_MAX = 31
DATASHEET = Path(__file__).with_name("datasheet.toml")

READING = re.compile(r"^\s*vout_v\s*=\s*(\S+)\s*$")

EXIT_PASS = 0
EXIT_PART_FAILS = 1
EXIT_REFUSED = 2


class TrimRefused(Exception):
    """A reading, code, datasheet or command that the trim must not act on."""


@dataclass
class Datasheet:
    target_v: float
    step_v: float
    limit_pct: float
    plausible_v: tuple[float, float]

    @classmethod
    def load(cls, path=DATASHEET):
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except OSError as failure:
            reason = failure.strerror or failure
            raise TrimRefused(f"datasheet {path} cannot be read: {reason}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
            raise TrimRefused(f"datasheet {path} is not valid TOML: {failure}") from None
        try:
            trim_table = table["trim"]
            low, high = trim_table["plausible_v"]
            sheet = cls(float(trim_table["target_v"]), float(trim_table["step_v"]),
                        float(trim_table["limit_pct"]), (float(low), float(high)))
        except KeyError as failure:
            raise TrimRefused(f"datasheet {path} lacks {failure.args[0]}") from None
        except (TypeError, ValueError):
            raise TrimRefused(f"datasheet {path} has a value of the wrong type or shape") from None
        sheet.check(path)
        return sheet

    def check(self, path):
        figures = (self.target_v, self.step_v, self.limit_pct) + self.plausible_v
        low, high = self.plausible_v
        if not all(math.isfinite(figure) for figure in figures):
            raise TrimRefused(f"datasheet {path} holds a non-finite value")
        if self.step_v == 0 or self.limit_pct <= 0 or not low < self.target_v < high:
            raise TrimRefused(f"datasheet {path} holds an implausible target, step, "
                              f"limit or range")


@dataclass
class Result:
    code: int
    vout_v: float
    error_pct: float
    passed: bool
    readings: list


def parse_reading(text):
    """Return the one vout_v figure in a measurement's output."""
    values = [match.group(1) for line in text.splitlines()
              if (match := READING.match(line))]
    if not values:
        raise TrimRefused("no vout_v reading in the measurement output")
    if len(values) > 1:
        raise TrimRefused(f"{len(values)} vout_v readings where one was expected")
    try:
        value = float(values[0])
    except ValueError:
        raise TrimRefused(f"garbled reading {values[0]!r}") from None
    if not math.isfinite(value):
        raise TrimRefused(f"non-finite reading {values[0]!r}")
    return value


def check_code(code):
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimRefused(f"code {code} outside {CODE_MIN} to {CODE_MAX}")
    return code


def code_for(target, reading, code, slope):
    return check_code(code + round((target - reading) / slope))


def trim(measure, sheet):
    """Trim one part. measure(code) returns the output in volts."""
    readings = []

    def read(code):
        value = measure(code)
        if value is None or not math.isfinite(value):
            raise TrimRefused(f"no finite reading at code {code}")
        low, high = sheet.plausible_v
        if not low <= value <= high:
            raise TrimRefused(f"implausible reading {value:.6f} V at code {code}, "
                              f"outside {low} to {high} V")
        readings.append((code, value))
        return value

    mid = read(MID_CODE)
    first = code_for(sheet.target_v, mid, MID_CODE, sheet.step_v)
    first_reading = read(first)

    # refine with the part's own step, which also catches a slope of the wrong sign
    if first != MID_CODE:
        slope = (first_reading - mid) / (first - MID_CODE)
        if slope == 0 or math.copysign(1, slope) != math.copysign(1, sheet.step_v):
            raise TrimRefused(f"measured step {slope * 1e3:+.3f} mV has not the "
                              f"sign of the datasheet step {sheet.step_v * 1e3:+.3f} mV")
    else:
        slope = sheet.step_v
    final = code_for(sheet.target_v, first_reading, first, slope)
    final_reading = read(final)

    error = abs(final_reading - sheet.target_v) / sheet.target_v * 100
    return Result(final, final_reading, error, error <= sheet.limit_pct, readings)


def command_measure(template):
    """Measure by running a command; {code} in it is replaced by the code."""
    try:
        parts = shlex.split(template)
    except ValueError as failure:
        raise TrimRefused(f"measurement command cannot be split: {failure}") from None
    if not parts:
        raise TrimRefused("measurement command is empty")

    def measure(code):
        command = [part.replace("{code}", str(code)) for part in parts]
        try:
            done = subprocess.run(command, capture_output=True, text=True, errors="replace")
        except OSError as failure:
            raise TrimRefused(f"measurement command {command[0]!r} cannot be started: "
                              f"{failure.strerror or failure}") from None
        if done.returncode != 0:
            last = (done.stderr.strip().splitlines() or [""])[-1][-200:]
            raise TrimRefused(f"measurement at code {code} exited with "
                              f"{done.returncode}: {last}")
        return parse_reading(done.stdout)
    return measure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--measure", required=True,
                        help="command that prints 'vout_v = X' for the code in {code}")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    args = parser.parse_args(argv)

    try:
        sheet = Datasheet.load(args.datasheet)
        result = trim(command_measure(args.measure), sheet)
    except TrimRefused as refusal:
        print(f"trim refused: {refusal}", file=sys.stderr)
        return EXIT_REFUSED

    for code, value in result.readings:
        print(f"reading code {code:2d}: {value:.6f} V")
    print(f"code = {result.code}")
    print(f"vout_v = {result.vout_v:.6f}")
    print(f"error_pct = {result.error_pct:.4f}")
    if not result.passed:
        print(f"part fails: error {result.error_pct:.4f} % exceeds {sheet.limit_pct} %",
              file=sys.stderr)
        return EXIT_PART_FAILS
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
