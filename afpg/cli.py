"""Shared command-line behaviour of the stage modules: a bad parameter is a
one-line error (exit 2), never a traceback, and nothing is left half-written;
a stage that needs the kit reports `nokit` (exit 1) before it starts, and a
missing or unusable input (afpg.inputs) is a one-line error naming it
(exit 1)."""
import sys
from .inputs import InputError
from .spec import SpecError


def run(main, argv=None, kit: bool = False) -> None:
    if kit:
        from .tech import kit_missing
        missing = kit_missing()
        if missing:
            print(missing, file=sys.stderr)
            sys.exit(1)
    try:
        rc = main(argv)
    except SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
    except (FileNotFoundError, InputError) as e:   # an input not built yet, or garbled
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    sys.exit(rc or 0)
