# ---------------------------------------------------------------------------
# rtn.py   Single-trap current steps of the core
# ---------------------------------------------------------------------------

"""Command bench: worst output step over the 32 trap states of ib_core."""

import sys

import trapstates


def bench():
    corner      = trapstates.corner_from_environment()
    enumeration = trapstates.enumerate_traps(corner, trapstates.design_fixture(corner))
    for row in trapstates.describe(enumeration):
        print(row, file=sys.stderr)
    trapstates.print_figures(trapstates.figures(enumeration))


if __name__ == "__main__":
    trapstates.main(bench)
