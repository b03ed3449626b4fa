"""Failed checks and unknown outputs of the sequencer's self-checking testbench, from its log."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

REQUIRED_CASES = (
    "power_up",
    "every_bit",
    "one_bit",
    "empty_mask",
    "channel_out_of_range",
    "channel_change_during_settle",
    "channel_change_during_conversion",
    "mask_change_during_settle",
    "mask_change_during_conversion",
    "scan_to_fixed_and_back",
    "reset_during_settle",
    "reset_during_break",
    "reset_in_strobe",
    "short_reset_in_strobe",
    "reset_during_conversion",
    "reset_held",
    "reset_released_in_break",
    "short_reset",
    "reset_while_zero_on",
    "random",
    "swap_every_bit",
    "swap_one_bit",
    "swap_empty_mask",
    "swap_with_zero",
    "swap_raised_during_settle",
    "swap_lowered_during_settle",
    "swap_raised_during_conversion",
    "swap_lowered_during_conversion",
    "swap_with_input_changes",
    "reset_between_readings",
    "random_swap",
)
COUNTS = ("checks", "failures", "unknown_outputs")
END_LINE = "sequencer bench finished"

FAILURE = re.compile(r"FAIL (\d+\.\d{3}) ns (\w+): \S.*")
CASE = re.compile(r"case (\w+): (\d+) checks, (\d+) failures, (\d+) unknown outputs")
COUNT = re.compile(r"(\w+) = (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")
# lines that carry no figure but may appear
NOTES = (
    re.compile(r"random(_swap)?: seed \d+, \d+ cycles, \d+ resets"),
    re.compile(r"largest sample error = \d+\.\d+ mV"),
    FINISH,
)


class LogicError(ValueError):
    pass


@dataclass
class Summary:
    checks: int
    failures: int
    unknown_outputs: int
    cases: dict = field(default_factory=dict)
    failed_rules: list = field(default_factory=list)


def read_log(text, source="log"):
    """Summary of a testbench log, cross-checked line by line; any doubt raises LogicError."""
    counts = {}
    cases = {}
    failed_rules = []
    ended = False

    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {number}"
        failure = FAILURE.fullmatch(line)
        case = CASE.fullmatch(line)
        count = COUNT.fullmatch(line)

        if ended and not FINISH.fullmatch(line):
            raise LogicError(f"{where}: {line!r} after the end line")
        if line == END_LINE:
            ended = True
        elif failure:
            failed_rules.append((float(failure.group(1)), failure.group(2)))
        elif case:
            name = case.group(1)
            if name in cases:
                raise LogicError(f"{where}: case {name} reported twice")
            cases[name] = tuple(int(value) for value in case.group(2, 3, 4))
        elif count and count.group(1) in COUNTS:
            name = count.group(1)
            if name in counts:
                raise LogicError(f"{where}: {name} reported twice")
            counts[name] = int(count.group(2))
        elif not any(note.fullmatch(line) for note in NOTES):
            raise LogicError(f"{where}: unrecognised line {line!r}")

    if not ended:
        raise LogicError(f"{source}: no end line, the simulation did not finish")
    for name in COUNTS:
        if name not in counts:
            raise LogicError(f"{source}: no {name} line")
    missing = [name for name in REQUIRED_CASES if name not in cases]
    if missing:
        raise LogicError(f"{source}: cases {', '.join(missing)} did not report")

    # the cases cover the whole run, so their sums must equal the totals
    for index, name in enumerate(COUNTS):
        total = sum(values[index] for values in cases.values())
        if total != counts[name]:
            raise LogicError(f"{source}: the cases add up to {total} {name}, the total says {counts[name]}")
    if len(failed_rules) != counts["failures"]:
        raise LogicError(f"{source}: {len(failed_rules)} FAIL lines for failures = {counts['failures']}")
    if counts["checks"] == 0:
        raise LogicError(f"{source}: no check ran")

    return Summary(counts["checks"], counts["failures"], counts["unknown_outputs"], cases, failed_rules)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.logic", description=__doc__)
    parser.add_argument("log", help="vvp output of the sequencer testbench")
    args = parser.parse_args(argv)

    path = Path(args.log)
    try:
        summary = read_log(path.read_text(), str(path))
    except (OSError, UnicodeDecodeError, LogicError) as error:
        sys.exit(f"logic: {error}")
    print(f"failures = {summary.failures}")
    print(f"unknown_outputs = {summary.unknown_outputs}")


if __name__ == "__main__":
    main()
