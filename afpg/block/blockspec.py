"""Reader of a block spec (tests/cases/block/spec.toml): the TOML, checked
whole against the shape below before any value is used, so a file that is
missing, empty, cut short or lacks a key is an error naming the file and the
key, never a default or a KeyError far from it."""
import pathlib
import tomllib

from ..inputs import InputError, need

NUM, TEXT, PHASES = float, str, [int]
# "*": any number (one at least) of named entries; [x]: a list (one at least) of x
SHAPE = {
    "design": TEXT,
    "clock": {"period": NUM, "phase": NUM, "gap": NUM, "port_transition": NUM,
              "ports": {"*": {"carries": TEXT, "waveform": [NUM]}}},
    "inputs": [{"ports": [TEXT], "changes_in": PHASES, "clock": TEXT, "edges": [TEXT],
                "delay": NUM, "transition": NUM}],
    "outputs": [{"ports": [TEXT], "may_change_in": PHASES, "clock": TEXT, "edges": [TEXT],
                 "delay": NUM, "load": NUM}],
    "limits": {"max_transition": NUM, "max_capacitance": NUM, "in_sdc": [TEXT]},
    "derate": {"early_percent": NUM, "late_percent": NUM},
    "corners": {"*": {"liberty": TEXT, "flow_variable": TEXT, "voltage": NUM,
                      "temperature": NUM, "rc": TEXT}},
}


def problems(value, shape, where: str) -> list:
    """Where `value` departs from `shape`: missing keys, empty lists, wrong types."""
    if isinstance(shape, dict):
        if not isinstance(value, dict):
            return [f"{where}: not a table"]
        if "*" in shape:
            if not value:
                return [f"{where}: no entries"]
            return [p for k, v in value.items() for p in problems(v, shape["*"], f"{where}.{k}")]
        return [p for k, s in shape.items()
                for p in ([f"{where}.{k}: missing".lstrip(".")] if k not in value
                          else problems(value[k], s, f"{where}.{k}".lstrip(".")))]
    if isinstance(shape, list):
        if not isinstance(value, list) or not value:
            return [f"{where}: not a list of one or more"]
        return [p for i, v in enumerate(value) for p in problems(v, shape[0], f"{where}[{i}]")]
    ok = (isinstance(value, (int, float)) if shape is float else isinstance(value, shape))
    return [] if ok and not isinstance(value, bool) else [f"{where}: not {shape.__name__}"]


def read(path) -> dict:
    """The spec at `path`; FileNotFoundError / InputError naming it."""
    path = pathlib.Path(path)
    try:
        spec = tomllib.loads(need(path, "block spec").read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise InputError(f"{path}: {e}") from None
    bad = problems(spec, SHAPE, "")
    if bad:
        raise InputError(f"{path}: {'; '.join(bad[:3])}" + (f" (+{len(bad) - 3} more)" if len(bad) > 3 else ""))
    return spec
