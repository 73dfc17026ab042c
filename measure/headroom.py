# ============================================================================
# headroom.py  fold margins over Vdsat, one table of block runs
# ============================================================================

import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from .errors import CommandParser, MeasureError

MARGIN_MIN    = 0.10     # V over Vdsat, every fold device
MARGIN_TIGHT  = 0.15     # V at the fast hot corner and 5.5 V
TIGHT_CORNER  = "ff_hot"
TIGHT_VDD     = 5.5
TIGHT_IBIAS   = 2e-6     # A, and above

DEVICES = [
    ("top source",     "top_source_margin_v"),
    ("top cascode",    "top_cascode_margin_v"),
    ("bottom cascode", "bottom_cascode_margin_v"),
    ("bottom mirror",  "bottom_mirror_margin_v"),
]

CORNER  = re.compile(r"^\*\s*corner\s+(\w+)\s*$", re.MULTILINE)
PARAM   = re.compile(r"^\.param\s+vdd=(\S+)\s+ibias=(\S+)\s*$", re.MULTILINE)
FIGURE  = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SUFFIX  = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class Case(NamedTuple):
    corner:  str
    vdd:     float
    ibias:   float
    margins: tuple       # V, in the order of DEVICES

    @property
    def least(self):
        return min(self.margins)

    @property
    def budget(self):
        tight = (self.corner == TIGHT_CORNER and math.isclose(self.vdd, TIGHT_VDD)
                 and self.ibias >= TIGHT_IBIAS * (1 - 1e-6))
        return MARGIN_TIGHT if tight else MARGIN_MIN

    @property
    def met(self):
        return self.least >= self.budget


# ---------------------------------------------------------------- reading

def _number(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([munMUN]?)", text)
    try:
        value = float(match.group(1)) * SUFFIX[match.group(2).lower()]
    except (AttributeError, ValueError):
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return value


def read_case(folder):
    """Corner, supply, bias current and fold margins of one headroom run."""
    folder = Path(folder)
    corner_file, log_file = folder / "corner.spice", folder / "run.log"
    for path in (corner_file, log_file):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file, the run did not happen")

    header = corner_file.read_text()
    corner, param = CORNER.search(header), PARAM.search(header)
    if not corner or not param:
        raise MeasureError(f"{corner_file}: no corner name or no vdd and ibias parameters")
    vdd = _number(param.group(1), corner_file)
    ibias = _number(param.group(2), corner_file)

    printed = dict(FIGURE.findall(log_file.read_text()))
    margins = []
    for _, name in DEVICES:
        if name not in printed:
            raise MeasureError(f"{log_file}: {name} is not printed, the run failed")
        margins.append(_number(printed[name], log_file))
    return Case(corner.group(1), vdd, ibias, tuple(margins))


# ---------------------------------------------------------------- table

def table(cases):
    """Markdown table of the least margin of each device and the budget."""
    head = ["corner", "VDD (V)", "IBIAS (uA)"] + [label for label, _ in DEVICES]
    head += ["least", "budget", "result"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for case in cases:
        cells = [case.corner, f"{case.vdd:g}", f"{case.ibias * 1e6:g}"]
        cells += [f"{margin:.3f}" for margin in case.margins]
        cells += [f"{case.least:.3f}", f"{case.budget:.2f}", "met" if case.met else "short"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = CommandParser(prog="measure.headroom",
                           description="Print the fold margins of headroom runs against their budget.")
    parser.add_argument("folders", nargs="+", metavar="RUN")
    args = parser.parse_args(argv)
    try:
        cases = [read_case(folder) for folder in args.folders]
    except MeasureError as error:
        print(f"measure.headroom: {error}", file=sys.stderr)
        return 1
    print(table(cases))
    short = [case for case in cases if not case.met]
    if short:
        print(f"measure.headroom: {len(short)} case(s) under their budget", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
