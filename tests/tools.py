"""Tools taken away or cut short, for the garbled-input tests.

    path_without(tool, where)   a PATH of links to every program on the
                                current PATH except `tool`
    killing(tool, lines, where) a PATH whose first folder holds a `tool` that
                                runs the real one and kills its whole process
                                group after `lines` lines of output (a count
                                limit, never a time limit); a kill leaves
                                <where>/<tool>.killed saying so
    stage(module, *args, cwd, env)  one `python3 -m module` run: (exit, output)

A test of a kill asserts the .killed file, so a tool that finished before
its limit can never pass as one that was cut short.
"""
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

SHIM = """#!{python}
# written by tests/tools.py: {tool} killed after {lines} lines of output
import os, signal, subprocess, sys
p = subprocess.Popen([{real!r}] + sys.argv[1:], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                     start_new_session=True, env=dict(os.environ, PYTHONUNBUFFERED="1"))
n = 0
for line in p.stdout:
    sys.stdout.buffer.write(line)
    sys.stdout.flush()
    n += 1
    if n >= {lines}:
        os.killpg(p.pid, signal.SIGKILL)
        p.wait()
        open({mark!r}, "w").write("killed after %d lines\\n" % n)
        sys.exit(137)
sys.exit(p.wait())
"""


def path_without(tool: str, where: pathlib.Path) -> str:
    """A PATH (one folder of links) that finds every program but `tool`."""
    folder = pathlib.Path(where) / f"path-without-{tool}"
    folder.mkdir(parents=True, exist_ok=True)
    for d in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for name in os.listdir(d):
            src, dst = os.path.join(d, name), folder / name
            if name != tool and not dst.exists() and os.access(src, os.X_OK) and os.path.isfile(src):
                dst.symlink_to(src)
    assert shutil.which(tool, path=str(folder)) is None
    return str(folder)


def killing(tool: str, lines: int, where: pathlib.Path) -> str:
    """A PATH whose `tool` is the real one killed after `lines` output lines."""
    real = shutil.which(tool) or tool
    folder = pathlib.Path(where) / f"kill-{pathlib.Path(tool).name}"
    folder.mkdir(parents=True, exist_ok=True)
    shim = folder / pathlib.Path(tool).name
    shim.write_text(SHIM.format(python=sys.executable, tool=tool, lines=lines, real=real,
                                mark=str(killed_mark(tool, where))))
    shim.chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


def killed_mark(tool: str, where: pathlib.Path) -> pathlib.Path:
    return pathlib.Path(where) / f"{pathlib.Path(tool).name}.killed"


def stage(module: str, *args, cwd=ROOT, env=None, pythonpath=ROOT) -> tuple:
    """`python3 -m module args` (`pythonpath`, the repository or a patched
    copy of afpg/, on PYTHONPATH): (exit, output)."""
    env = dict(os.environ, PYTHONPATH=str(pythonpath), **(env or {}))
    r = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=cwd, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout + r.stderr


def assert_one_file_run_after_run(cell: str, tmp: pathlib.Path) -> None:
    """Two extractions of the cell's built GDS give byte-identical netlists
    (Magic writes capacitor cards, and a card's two nodes, in either order
    from run to run; afpg.extract puts them in one form)."""
    gds = ROOT / "build" / cell / f"{cell}.gds"
    texts = {}
    for k in (1, 2):
        rc, out = stage("afpg.extract", cell, "--gds", gds, "--out", tmp / f"run{k}")
        assert rc == 0, out[-800:]
        for kind in ("lvs", "pex"):
            texts.setdefault(kind, []).append((tmp / f"run{k}" / f"{cell}.{kind}.spice").read_bytes())
    assert all(a == b for a, b in texts.values()), [k for k, (a, b) in texts.items() if a != b]


def garble(path: pathlib.Path, how: str, unparsable: str = "@@ afpg garbled line @@\n") -> None:
    """Damage a text or binary input in place: removed, emptied, truncated
    (first half kept), or with a line no reader knows added after the first."""
    path = pathlib.Path(path)
    if how == "removed":
        path.unlink()
    elif how == "emptied":
        path.write_bytes(b"")
    elif how == "truncated":
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif how == "unparsable":
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:1] + [unparsable] + lines[1:]))
    else:
        raise ValueError(how)
