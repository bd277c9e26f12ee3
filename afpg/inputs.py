"""What a stage reads must be there and whole: a missing file, an empty or
truncated one, or a report without a section its reader expects is an
InputError naming the file and what is missing, never a pass or a zero.
Through afpg.cli.run it is one line on stderr and exit status 1."""
import json
import pathlib


class InputError(Exception):
    """An input that is there but cannot be used (empty, truncated, a section
    missing, a line that does not parse, a tool's run cut short)."""


def need(path, hint: str = "") -> pathlib.Path:
    """`path`, present and not empty; FileNotFoundError / InputError otherwise."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing input {path}" + (f" ({hint})" if hint else ""))
    if path.stat().st_size == 0:
        raise InputError(f"{path}: empty")
    return path


def read_gds(path, cell: str = None):
    """A KLayout layout of the GDS at `path`, holding `cell` when given."""
    import klayout.db as kdb
    path = need(path)
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise InputError(f"{path}: not a readable GDS ({str(e).splitlines()[0]})") from None
    if cell is not None and ly.cell(cell) is None:
        raise InputError(f"{path}: no cell {cell}")
    return ly


def read_json(path, hint: str = "", kind=dict):
    """The JSON value in `path` (present, not empty, parsed, of type `kind`)."""
    path = need(path, hint)
    try:
        value = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise InputError(f"{path}: not JSON ({e})") from None
    if not isinstance(value, kind):
        raise InputError(f"{path}: a JSON {type(value).__name__}, not a {kind.__name__}")
    return value
