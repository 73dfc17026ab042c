# ============================================================================
# errors.py  measurement failure and command-line errors
# ============================================================================

import argparse
import sys


class MeasureError(Exception):
    """A figure that could not be computed, with the file and the cause."""


class CommandParser(argparse.ArgumentParser):
    """Reports a usage error on one line of stderr and exits with status 2."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)
