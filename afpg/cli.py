"""Shared command-line behaviour of the stage modules: a bad parameter is a
one-line error (exit 2), never a traceback, and nothing is left half-written."""
import sys
from .spec import SpecError


def run(main, argv=None) -> None:
    try:
        rc = main(argv)
    except SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
    sys.exit(rc or 0)
