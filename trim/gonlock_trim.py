"""Gonlock production trim"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

# Lock window, provisional until the timed model is characterised
# Taken from the narrowest corner, slow_hot, where the middle code locks from
# 55.95 to 60.92 GHz at 0 dBm against 2 f0 = 57.68 GHz (lockrange bench,
# schematic): 8.5 % wide, its middle 1.3 % above 2 f0.
DEFAULT_WIDTH = 0.085
DEFAULT_SHIFT = 0.013
PROVISIONAL_NOTE = "provisional: taken from a constant until the model is characterised"
MAX_SHIFT = 0.2

CODES = range(8)
F0_MIN_GHZ = 25.0
F0_MAX_GHZ = 40.0
BAND_LOW_GHZ = 57.0
BAND_HIGH_GHZ = 66.0
MIN_OVERLAP_GHZ = 0.5
MIN_EDGE_MARGIN_GHZ = 0.5
PROBE_OFFSET_GHZ = 0.1
DEFAULT_PICKS_GHZ = (57.0, 59.25, 61.5, 63.75, 66.0)

# A limit met to within 1 Hz passes, so a window typed to sit exactly on a
# limit is not rejected by rounding in the last bit.
TOLERANCE_GHZ = 1e-9

EXIT_WRITE = 1
EXIT_INPUT = 2
EXIT_REJECTED = 3

NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class InputError(Exception):
    def __init__(self, messages):
        super().__init__("\n".join(messages))
        self.messages = list(messages)


@dataclass(frozen=True)
class Window:
    code: int
    f0: float
    low: float
    high: float

    def margin(self, frequency):
        return min(frequency - self.low, self.high - frequency)


@dataclass
class Assessment:
    overlap: float | None
    edge_margin: float
    low_edge_margin: float
    high_edge_margin: float
    used_codes: list
    reasons: list

    @property
    def accepted(self):
        return not self.reasons


def parse_measurements(text, source="measurements"):
    f0_by_code = {}
    errors = []

    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            errors.append(f"{where}: expected 'CODE F0_GHZ', got {raw.strip()!r}")
            continue
        code_text, value_text = fields

        # Check code
        if not INTEGER.fullmatch(code_text):
            errors.append(f"{where}: code {code_text!r} is not an integer")
            continue
        code = int(code_text)
        if code not in CODES:
            errors.append(f"{where}: code {code} is outside 0 to 7")
            continue

        # Check value
        if NON_FINITE.fullmatch(value_text):
            errors.append(f"{where}: code {code} has a non-finite value {value_text!r}")
            continue
        if not NUMBER.fullmatch(value_text):
            errors.append(f"{where}: code {code} has a non-numeric value {value_text!r}")
            continue
        value = float(value_text)
        if not F0_MIN_GHZ <= value <= F0_MAX_GHZ:
            errors.append(f"{where}: code {code} f0 {value_text} GHz is outside "
                          f"{F0_MIN_GHZ:g} to {F0_MAX_GHZ:g} GHz")
            continue

        if code in f0_by_code:
            errors.append(f"{where}: code {code} is repeated")
            continue
        f0_by_code[code] = value

    # Check completeness
    missing = [code for code in CODES if code not in f0_by_code]
    if missing and not errors:
        errors.append(f"{source}: no measurement for code "
                      + ", ".join(str(code) for code in missing))
    elif missing:
        errors.append(f"{source}: codes without a valid measurement: "
                      + ", ".join(str(code) for code in missing))
    if errors:
        raise InputError(errors)

    check_order(f0_by_code, source)
    return f0_by_code


def check_order(f0_by_code, source="measurements"):
    # Check in code order, before anything is sorted. The bank is binary, so
    # swapped code wires or swapped tester records break this order.
    errors = []
    for code in CODES[1:]:
        if not f0_by_code[code] < f0_by_code[code - 1]:
            errors.append(f"{source}: f0 does not fall from code {code - 1} "
                          f"({f0_by_code[code - 1]:g} GHz) to code {code} "
                          f"({f0_by_code[code]:g} GHz); check the code wiring "
                          f"and the order of the tester records")
    if errors:
        raise InputError(errors)


def check_width(width):
    if not math.isfinite(width) or not 0.0 < width < 1.0:
        raise InputError([f"width {width!r} must lie between 0 and 1"])
    return width


def check_shift(shift):
    if not math.isfinite(shift) or not -MAX_SHIFT <= shift <= MAX_SHIFT:
        raise InputError([f"shift {shift!r} must lie between {-MAX_SHIFT:g} and {MAX_SHIFT:g}"])
    return shift


def make_windows(f0_by_code, width, shift):
    """Return the input windows, 2 f0 (1 + s - w/2) to 2 f0 (1 + s + w/2), in frequency order."""
    windows = [Window(code, f0,
                      2.0 * f0 * (1.0 + shift - width / 2.0),
                      2.0 * f0 * (1.0 + shift + width / 2.0))
               for code, f0 in f0_by_code.items()]
    return sorted(windows, key=lambda window: window.low)


def is_used(window):
    """Return whether a window reaches into 56.5 to 66.5 GHz.

    A window that lies wholly outside 56.5 to 66.5 GHz (touching an end
    counts as outside) never holds a band frequency with margin, so its
    code is not used and its overlaps with its neighbours are not judged.
    Judging them would reject a part for a gap that no input in the band
    can fall into (for example between codes 0 and 1 when both lie above
    66.5 GHz).
    """
    return (window.high > BAND_LOW_GHZ - MIN_EDGE_MARGIN_GHZ
            and window.low < BAND_HIGH_GHZ + MIN_EDGE_MARGIN_GHZ)


def edge_margins(windows):
    """Return the margins of 57 and 66 GHz inside their outermost windows.

    The margin of 57 GHz is measured from the low end of the lowest window
    that reaches up to 57 GHz, and that of 66 GHz from the high end of the
    highest window that reaches down to 66 GHz. A negative margin tells how
    far the band edge lies outside. Each is measured from the outer end
    because the inner end is covered by the next window, whose overlap is
    judged on its own.
    """
    reaching_low = [window for window in windows if window.high >= BAND_LOW_GHZ]
    if reaching_low:
        low_margin = BAND_LOW_GHZ - min(window.low for window in reaching_low)
    else:
        low_margin = max(window.high for window in windows) - BAND_LOW_GHZ

    reaching_high = [window for window in windows if window.low <= BAND_HIGH_GHZ]
    if reaching_high:
        high_margin = max(window.high for window in reaching_high) - BAND_HIGH_GHZ
    else:
        high_margin = BAND_HIGH_GHZ - min(window.low for window in windows)

    return low_margin, high_margin


def assess(windows):
    reasons = []
    used = [window for window in windows if is_used(window)]

    # Judge neighbouring used windows
    overlaps = []
    for lower, upper in zip(used, used[1:]):
        overlap = lower.high - upper.low
        overlaps.append(overlap)
        if overlap < MIN_OVERLAP_GHZ - TOLERANCE_GHZ:
            reasons.append(f"codes {lower.code} and {upper.code} overlap by "
                           f"{overlap:.3f} GHz, less than {MIN_OVERLAP_GHZ:.3f} GHz")

    # Judge band edges
    low_margin, high_margin = edge_margins(windows)
    for edge, margin in ((BAND_LOW_GHZ, low_margin), (BAND_HIGH_GHZ, high_margin)):
        if margin < MIN_EDGE_MARGIN_GHZ - TOLERANCE_GHZ:
            reasons.append(f"{edge:g} GHz lies {margin:.3f} GHz inside its outermost "
                           f"window, less than {MIN_EDGE_MARGIN_GHZ:.3f} GHz")

    if not used:
        reasons.append("no window reaches the band")

    return Assessment(overlap=min(overlaps) if overlaps else None,
                      edge_margin=min(low_margin, high_margin),
                      low_edge_margin=low_margin,
                      high_edge_margin=high_margin,
                      used_codes=[window.code for window in used],
                      reasons=reasons)


def pick_window(windows, frequency):
    """Return the window that holds a frequency with the largest margin.

    On an exact tie the lower code wins. Return None when no window holds
    the frequency.
    """
    best = None
    for window in windows:
        margin = window.margin(frequency)
        if margin < 0.0:
            continue
        if (best is None or margin > best.margin(frequency)
                or (margin == best.margin(frequency) and window.code < best.code)):
            best = window
    return best


def pick_code(windows, frequency):
    window = pick_window(windows, frequency)
    if window is None:
        raise InputError([f"no window holds {frequency:.3f} GHz"])
    return window.code


def find_handovers(windows):
    """Return (frequency, code below, code above) where the pick changes in the band.

    Both ends of every window are its own f0 times the same two positive
    factors, so each window wins around its own centre and the pick moves
    only between neighbours in frequency. The margins of neighbours are
    equal at the middle of their overlap.
    """
    handovers = []
    for lower, upper in zip(windows, windows[1:]):
        frequency = (lower.high + upper.low) / 2.0
        if BAND_LOW_GHZ <= frequency <= BAND_HIGH_GHZ:
            handovers.append((frequency, lower.code, upper.code))
    return handovers


def ghz(value):
    # Round first, so -0.0004 prints as 0.000 and not -0.000
    return f"{round(value, 3) + 0.0:.3f}"


def fraction_text(value):
    # Add 0.0 first, so a shift of -0.0 prints as 0.000
    value += 0.0
    text = f"{value:.3f}"
    return text if float(text) == value else repr(value)


def source_note(name, value, source):
    if source == "constant":
        return f"# {name} {fraction_text(value)}, {PROVISIONAL_NOTE}"
    return f"# {name} {fraction_text(value)}, taken from the command line"


def format_table(windows, model, assessment, picks):
    """Return the code table as text.

    Lines starting with # are comments. Every other line is a keyword and
    fields separated by single spaces, so a Tcl script can read it with
    split and lindex. Frequencies are in GHz (f0 with four decimals, input
    frequencies with three). Each code's window runs from
    2 f0 (1 + S - W/2) to 2 f0 (1 + S + W/2). The model is a list of
    (name, value, source) for width and shift.

        width W SOURCE            relative lock width, SOURCE is constant or
                                  command_line
        shift S SOURCE            relative centre shift, SOURCE as for width
        overlap_ghz X             smallest judged overlap, or none
        edge_margin_ghz Y         smaller margin of 57 and 66 GHz
        code CODE F0 LOW HIGH     one line a code, codes 0 to 7
        pick F CODE               code picked for an input frequency
        handover F BELOW ABOVE    pick changes from code BELOW to code ABOVE at F
        probe F CODE              follows each handover twice, for the inputs
                                  0.1 GHz below and above it
    """
    lines = ["# gonlock trim table"]
    lines += [source_note(name, value, source) for name, value, source in model]
    lines += [f"{name} {fraction_text(value)} {source}" for name, value, source in model]
    lines.append("overlap_ghz " + ("none" if assessment.overlap is None else ghz(assessment.overlap)))
    lines.append(f"edge_margin_ghz {ghz(assessment.edge_margin)}")

    for window in sorted(windows, key=lambda window: window.code):
        lines.append(f"code {window.code} {window.f0:.4f} {ghz(window.low)} {ghz(window.high)}")

    for frequency in picks:
        lines.append(f"pick {ghz(frequency)} {pick_code(windows, frequency)}")

    for frequency, below, above in find_handovers(windows):
        lines.append(f"handover {ghz(frequency)} {below} {above}")
        for probe in (frequency - PROBE_OFFSET_GHZ, frequency + PROBE_OFFSET_GHZ):
            lines.append(f"probe {ghz(probe)} {pick_code(windows, probe)}")

    return "\n".join(lines) + "\n"


def write_atomically(path, text):
    temporary = f"{path}.tmp{os.getpid()}"
    try:
        with open(temporary, "w", encoding="ascii") as handle:
            handle.write(text)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def remove_stale(path):
    try:
        os.remove(path)
    except FileNotFoundError:
        pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="gonlock_trim.py",
        description="Check a gonlock part from its free-running frequencies "
                    "and write its code table.",
        epilog="Exit status: 0 table written, 1 table not writable, 2 invalid input, "
               "3 part rejected. "
               "The figures overlap_ghz and edge_margin_ghz are printed "
               "whenever the measurements are valid.")
    parser.add_argument("measurements",
                        help="file of 'CODE F0_GHZ' lines, codes 0 to 7, # starts a comment")
    parser.add_argument("--out", required=True, help="code table to write")
    parser.add_argument("--width", type=float, default=None,
                        help=f"relative lock width (default {DEFAULT_WIDTH:.3f}, provisional)")
    parser.add_argument("--shift", type=float, default=None,
                        help=f"relative shift of the window centre from 2 f0, "
                             f"-{MAX_SHIFT:g} to {MAX_SHIFT:g} "
                             f"(default {DEFAULT_SHIFT:.3f}, provisional)")
    parser.add_argument("--pick", type=float, action="append", default=[], metavar="F",
                        help="extra input frequency in GHz to pick a code for (repeatable)")
    return parser.parse_args(argv)


def fail(message, status):
    for line in message.splitlines():
        print(f"gonlock_trim: {line}", file=sys.stderr)
    return status


def run(arguments):
    # Check options
    if os.path.exists(arguments.out) and os.path.exists(arguments.measurements) \
            and os.path.samefile(arguments.out, arguments.measurements):
        return fail("error: --out names the measurement file", EXIT_INPUT)
    # Remove the old table first, so a run that fails leaves no table from
    # another part for a testbench to read
    try:
        remove_stale(arguments.out)
    except OSError as error:
        return fail(f"error: cannot remove the old {arguments.out}: {error}", EXIT_WRITE)

    # Choose the window model
    width, width_source = DEFAULT_WIDTH, "constant"
    if arguments.width is not None:
        width, width_source = arguments.width, "command_line"
    shift, shift_source = DEFAULT_SHIFT, "constant"
    if arguments.shift is not None:
        shift, shift_source = arguments.shift, "command_line"
    model = [("width", width, width_source), ("shift", shift, shift_source)]
    try:
        check_width(width)
        check_shift(shift)
        for frequency in arguments.pick:
            if not math.isfinite(frequency):
                raise InputError([f"pick {frequency!r} is not a finite frequency"])
    except InputError as error:
        return fail(f"error: {error}", EXIT_INPUT)

    # Read measurements
    try:
        with open(arguments.measurements, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        return fail(f"error: cannot read {arguments.measurements}: {error}", EXIT_INPUT)
    try:
        f0_by_code = parse_measurements(text, arguments.measurements)
    except InputError as error:
        return fail("\n".join(f"error: {message}" for message in error.messages), EXIT_INPUT)

    # Judge the part
    windows = make_windows(f0_by_code, width, shift)
    assessment = assess(windows)
    overlap = "none" if assessment.overlap is None else ghz(assessment.overlap)
    print(f"overlap_ghz = {overlap}")
    print(f"edge_margin_ghz = {ghz(assessment.edge_margin)}")
    if not assessment.accepted:
        return fail("\n".join(f"rejected: {reason}" for reason in assessment.reasons),
                    EXIT_REJECTED)

    # Write table
    try:
        table = format_table(windows, model, assessment,
                             list(DEFAULT_PICKS_GHZ) + arguments.pick)
    except InputError as error:
        return fail(f"error: {error}", EXIT_INPUT)
    try:
        write_atomically(arguments.out, table)
    except OSError as error:
        return fail(f"error: cannot write {arguments.out}: {error}", EXIT_WRITE)
    print(f"table written to {arguments.out}")
    return 0


def main(argv=None):
    return run(parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
