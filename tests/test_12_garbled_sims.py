"""Level 1 (after the central cells): extraction, the functional bench, the
arc re-simulation and the twin check on missing or garbled input, their
tools taken off PATH or killed part-way. Each must fail (exit 1) with a
message naming what is missing; none may read as a pass. Every input is a
copy in tmp_path; one undamaged functional run is the control and lends its
waveform and Icarus log to the reader tests."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from afpg.charz import bench, icarus
from afpg.extract_check import check, net_of, nets_without_capacitance, spice_value
from afpg.inputs import InputError
from afpg.spec import LIBRARY
from conftest import ROOT, make
from planted import patched_copy
from tools import assert_one_file_run_after_run, garble, killed_mark, killing, path_without, stage

CELL, T1 = "afpg_nand3_v2t3_1", "afpg_nand3_v2t1_1"
CORNER = "typ_1p20V_25C"
B = ROOT / "build"
PEX = B / CELL / "ext" / f"{CELL}.pex.spice"
MODEL = B / CELL / f"{CELL}.v"
LIB = B / CELL / f"{CELL}__{CORNER}.lib"
RESULTS = B / CELL / "char" / CORNER / "results.json"
T1_PEX = B / T1 / "ext" / f"{T1}.pex.spice"
GARBLES = ("removed", "emptied", "truncated", "unparsable")


@pytest.fixture(scope="module", autouse=True)
def built():
    for target in (PEX, MODEL, LIB, T1_PEX, B / T1 / f"{T1}.lef"):
        make(str(target.relative_to(ROOT)))


def copy(src, tmp_path, name=None):
    dst = tmp_path / (name or src.name)
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(src, dst)
    return dst


def failed(rc, out, *named):
    """Exit 1, no traceback, and every `named` piece in the message."""
    assert rc == 1 and "Traceback" not in out, (rc, out[-1500:])
    for n in named:
        assert re.search(n, out), (n, out[-1500:])


# ---- extraction ---------------------------------------------------------------

def extract(gds, out, env=None, pythonpath=None):
    if pythonpath is None:
        return stage("afpg.extract", CELL, "--gds", gds, "--out", out, env=env)
    # cwd: the patched copy (python -m puts the working folder first on the path)
    r = subprocess.run([sys.executable, "-m", "afpg.extract", CELL, "--gds", str(gds), "--out", str(out)],
                       cwd=pythonpath, env=dict(os.environ, PYTHONPATH=str(pythonpath)),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("cell", [s.name for s in LIBRARY if s.depth == 3])
def test_extraction_is_the_same_file_every_run(cell, tmp_path):
    """Magic lists the capacitors in a different order from run to run, and a
    card's two nodes in either order; afpg.extract puts them in one form, so
    two runs of one GDS give one file (the NAND3s here, the deeper cells in
    test_30; four runs of the NAND9 and a NAND3: the case c-pex-twice)."""
    make(f"build/{cell}/{cell}.gds")
    assert_one_file_run_after_run(cell, tmp_path)


def test_canonical_caps_takes_either_order():
    """Cards in either order, and a card's two nodes in either order (as
    Magic wrote them for the NAND9), give one text."""
    from afpg.extract import canonical_caps
    a = "* x\nC0 X A2 0.1f\nR0 X n 2\nC1 A1 VSS 0.2f **FLOATING\nC2 VDD A1 0.3f\n"
    b = "* x\nC0 A1 VDD 0.3f\nR0 X n 2\nC1 VSS A1 0.2f **FLOATING\nC2 A2 X 0.1f\n"
    want = "* x\nC0 A1 VDD 0.3f\nR0 X n 2\nC1 A1 VSS 0.2f **FLOATING\nC2 A2 X 0.1f\n"
    assert canonical_caps(a) == canonical_caps(b) == want


@pytest.mark.parametrize("how,named", [("removed", "missing input"), ("emptied", "empty"),
                                       ("truncated", "not a readable GDS")])
def test_extract_garbled_gds(how, named, tmp_path):
    make(f"build/{CELL}/{CELL}.gds")
    gds = copy(B / CELL / f"{CELL}.gds", tmp_path)
    garble(gds, how)
    rc, out = extract(gds, tmp_path / "ext")
    failed(rc, out, re.escape(str(gds)), named)
    assert not (tmp_path / "ext").exists()


@pytest.mark.parametrize("tool", ["off PATH", "killed"])
def test_extract_without_magic(tool, tmp_path):
    gds = copy(B / CELL / f"{CELL}.gds", tmp_path)
    out = tmp_path / "ext"
    out.mkdir()                      # an existing folder keeps nothing of a failed run
    if tool == "off PATH":
        rc, msg = extract(gds, out, env={"PATH": path_without("magic", tmp_path)})
        failed(rc, msg, "magic not found on PATH")
    else:
        rc, msg = extract(gds, out, env={"PATH": killing("magic", 3, tmp_path)})
        assert killed_mark("magic", tmp_path).exists()
        failed(rc, msg, r"magic exited \d+ on \S+\.tcl, killed or stopped before its end")
    assert not any(out.iterdir())


def test_extract_fails_when_extresist_fails(tmp_path):
    """tests/patches/extresist_fails.patch: extresist errors inside Magic."""
    gds = copy(B / CELL / f"{CELL}.gds", tmp_path)
    src = patched_copy("extresist_fails", tmp_path / "src")
    rc, out = extract(gds, tmp_path / "ext", pythonpath=src)
    failed(rc, out, "extresist failed")
    assert not (tmp_path / "ext").exists()


# A pex netlist carries capacitance on every net a device touches: the limit is
# "above zero" per net, so a net at Magic's smallest printed value passes and
# the same net at zero fails while every other net keeps its capacitors.

def _caps_on(text, net):
    """Lines of the capacitor cards that touch `net` (any of its extresist nodes)."""
    return [i for i, l in enumerate(text.splitlines())
            if l[:1] == "C" and net in {net_of(n) for n in l.split()[1:3]}]


def _set_caps(text, net, value):
    lines = text.splitlines()
    for i in _caps_on(text, net):
        tok = lines[i].split()
        lines[i] = " ".join(tok[:3] + [value] + tok[4:])
    return "\n".join(lines) + "\n"


def _per_net(text, combine):
    """Each net's capacitor values (farads) folded by `combine` (sum, max)."""
    got = {}
    for l in text.splitlines():
        if l[:1] == "C":
            for n in l.split()[1:3]:
                got.setdefault(net_of(n), []).append(spice_value(l.split()[3]))
    return {n: combine(v) for n, v in got.items()}


def _refused(text, *named):
    with pytest.raises(InputError) as e:
        check(text, "pex", "x.pex.spice", "x.gds")
    for n in named:
        assert re.search(n, str(e.value)), (n, str(e.value))
    return str(e.value)


def _accepted(text):
    check(text, "pex", "x.pex.spice", "x.gds")


def test_pex_netlist_of_the_product_is_accepted():
    _accepted(PEX.read_text())


@pytest.mark.parametrize("net", ["X", "VSS", "smallest"])
def test_one_net_without_capacitance_is_refused(net):
    """Past the limit: one net's capacitors at 0 (the rest unchanged) is refused
    naming that net alone; inside it: the same cards at 1e-5 fF pass."""
    text = PEX.read_text()
    if net == "smallest":        # the net with the least capacitance of all
        total = _per_net(text, sum)
        net = min(total, key=total.get)
    if net == "VSS":             # VSS is one end of every ground capacitor: zero them all
        zeroed = _set_caps(text, "VSS", "0")
        assert nets_without_capacitance(zeroed)     # other nets lose theirs too
        _refused(zeroed, r"\bVSS\b")
        return
    assert nets_without_capacitance(text) == []
    assert _caps_on(text, net)
    msg = _refused(_set_caps(text, net, "0"), rf"net\(s\) {re.escape(net)} in x\.pex\.spice")
    assert msg.count(",") == 0, msg                # that net alone
    _accepted(_set_caps(text, net, "0.00001f"))


@pytest.mark.parametrize("part,named", [("XM", "no device"), ("R", "no resistor"),
                                        ("C", "no capacitor")])
def test_pex_netlist_without_a_part_is_refused(part, named):
    """Each kind of card removed (the netlist's blank line stays: it is not a card)."""
    text = "\n".join(l for l in PEX.read_text().splitlines() if not (l[:1] and l[0] in part))
    assert "\n\n" in text
    _refused(text, named)


@pytest.mark.parametrize("keep,value", [(3, "0.2ff_"), (3, "abc"), (3, "-0.1f"), (3, ""),
                                        (2, "0.1f"), (1, "")])
def test_pex_capacitor_card_that_does_not_read(keep, value):
    """The card's name and `keep`-1 nodes, then `value`: a bad value, no value,
    one node, or the name alone is refused (the product's own cards of two
    nodes and a value are taken: test_pex_netlist_of_the_product_is_accepted)."""
    text = PEX.read_text()
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l[:1] == "C")
    lines[i] = " ".join(lines[i].split()[:keep] + ([value] if value else []))
    _refused("\n".join(lines) + "\n", rf"line {i + 1}: a capacitor card that does not read")


def test_extract_refuses_a_threshold_that_empties_some_nets(tmp_path):
    """tests/patches/pex_cthresh_10aF.patch: ext2spice drops capacitors under
    0.01 fF; the nets refused are those whose every card in the product's own
    netlist is under 0.01 fF, and only those."""
    biggest = _per_net(PEX.read_text(), max)
    small = sorted(n for n, v in biggest.items() if v < 0.01e-15)
    assert small and len(small) < len(biggest)
    gds = copy(B / CELL / f"{CELL}.gds", tmp_path)
    src = patched_copy("pex_cthresh_10aF", tmp_path / "src")
    rc, out = extract(gds, tmp_path / "ext", pythonpath=src)
    failed(rc, out, rf"no capacitance on net\(s\) {re.escape(', '.join(small))} in ")
    assert not (tmp_path / "ext").exists()


# ---- every stage run before its inputs exist ------------------------------------

BEFORE = [(["afpg.extract", CELL], f"build/{CELL}/{CELL}.mag"),
          (["afpg.charz.functional", CELL], f"build/{CELL}/ext/{CELL}.pex.spice"),
          (["afpg.charz.arccheck", CELL], f"build/{CELL}/{CELL}__{CORNER}.lib"),
          (["afpg.charz.sharing"], "build/afpg_nand3_c4t1_1/ext/afpg_nand3_c4t1_1.pex.spice"),
          (["afpg.charz.twin", T1], f"build/{T1}/ext/{T1}.pex.spice")]


@pytest.mark.parametrize("args,missing", BEFORE, ids=lambda a: a[0] if isinstance(a, list) else "")
def test_stage_before_its_inputs(args, missing, tmp_path):
    r = subprocess.run([sys.executable, "-m", *args], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL)
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 1 and len(lines) == 1, (r.returncode, r.stderr)
    assert "missing input" in lines[0] and missing in lines[0], lines
    assert not any(tmp_path.iterdir())


# ---- functional bench -----------------------------------------------------------

def functional(tmp_path, netlist=None, model=None, env=None):
    netlist = netlist or copy(PEX, tmp_path)
    model = model or copy(MODEL, tmp_path)
    return stage("afpg.charz.functional", CELL, "--corner", CORNER, "--netlist", netlist,
                 "--model", model, "--run-dir", tmp_path / "run", env=env)


@pytest.fixture(scope="module")
def control(tmp_path_factory):
    """The undamaged bench on copies: it must pass, so every failure below is the garbling's."""
    tmp = tmp_path_factory.mktemp("control")
    rc, out = functional(tmp)
    assert rc == 0 and f"functional {CORNER}: PASS" in out, out[-2000:]
    return tmp / "run"


NETLIST_GARBLES = {"removed": "missing input netlist", "emptied": "empty",
                   "truncated": r"has no \.ends|incomplete card", "unparsable": "line 2 does not parse",
                   "no_subckt": rf"no \.subckt {CELL}"}


def garble_netlist(path, how):
    if how == "no_subckt":
        path.write_text("".join(l for l in path.read_text().splitlines(keepends=True)
                                if not l.lower().startswith(".subckt")))
    else:
        garble(path, how)


@pytest.mark.parametrize("how", list(NETLIST_GARBLES))
def test_functional_garbled_netlist(how, tmp_path):
    net = copy(PEX, tmp_path)
    garble_netlist(net, how)
    rc, out = functional(tmp_path, netlist=net)
    failed(rc, out, re.escape(str(net)), NETLIST_GARBLES[how])
    assert not (tmp_path / "run").exists()


MODEL_GARBLES = {"removed": "missing input", "emptied": "empty",
                 "truncated": "iverilog exited", "unparsable": "iverilog exited"}


@pytest.mark.parametrize("how", GARBLES)
def test_functional_garbled_model(how, tmp_path):
    model = copy(MODEL, tmp_path)
    garble(model, how)
    rc, out = functional(tmp_path, model=model)
    failed(rc, out, re.escape(str(model)), MODEL_GARBLES[how])
    assert not (tmp_path / "run" / "functional").exists()     # ngspice never ran


@pytest.mark.parametrize("tool", ["ngspice", "iverilog", "vvp"])
def test_functional_tool_off_path(tool, tmp_path):
    rc, out = functional(tmp_path, env={"PATH": path_without(tool, tmp_path)})
    failed(rc, out, f"{tool} not found on PATH")


def test_functional_ngspice_killed(tmp_path):
    rc, out = functional(tmp_path, env={"PATH": killing("ngspice", 5, tmp_path)})
    assert killed_mark("ngspice", tmp_path).exists()
    failed(rc, out, r"ngspice exited \d+ on \S+deck\.spice \(killed or crashed\)")


# ---- the waveform and the Icarus log, read back ---------------------------------

SAVE = ["X", "PH3N", "PH12", "PH34", "A1", "A2", "A3"]


def wave_lines(control):
    return (control / "functional" / "wave.txt").read_text().splitlines(keepends=True)


def stop_ns(control):
    return float(wave_lines(control)[-1].split()[0]) * 1e9


def test_wave_control_reads(control):
    w = bench.read_wave(control / "functional" / "wave.txt", SAVE, stop_ns(control))
    assert set(w) == {"time"} | {n.lower() for n in SAVE}


def _nan(lines):
    row = lines[10].split()
    row[1] = "nan"
    return lines[:10] + [" ".join(row) + "\n"] + lines[11:]


WAVE_GARBLES = {
    "emptied": (lambda l: [], "empty"),
    "truncated": (lambda l: l[:len(l) // 2], "before the deck's stop time"),
    "cut_mid_line": (lambda l: l[:-1] + [l[-1][:30]], r"line \d+ does not parse"),
    "nan": (_nan, r"line 11 holds nan for v\(X\)"),
    "fewer_names": (lambda l: [" ".join(l[0].split()[:-1]) + "\n"] + l[1:], "header names"),
    "other_names": (lambda l: [l[0].replace("v(A3)", "v(A9)")] + l[1:], "header names"),
    "unparsable": (lambda l: l[:2] + ["@@ afpg garbled line @@\n"] + l[2:], r"line 3 does not parse"),
}


@pytest.mark.parametrize("how", list(WAVE_GARBLES))
def test_garbled_wave_fails_the_measurement(how, control, tmp_path):
    edit, named = WAVE_GARBLES[how]
    wave = tmp_path / "wave.txt"
    wave.write_text("".join(edit(wave_lines(control))))
    with pytest.raises(bench.SimError if how != "emptied" else Exception, match=named) as e:
        bench.read_wave(wave, SAVE, stop_ns(control))
    assert str(wave) in str(e.value)


@pytest.mark.parametrize("t", [-0.5, "end+0.5"])
def test_sample_outside_the_wave_is_an_error(t, control):
    w = bench.read_wave(control / "functional" / "wave.txt", SAVE)
    t = stop_ns(control) + 0.5 if t == "end+0.5" else t
    with pytest.raises(bench.SimError, match="outside the waveform"):
        bench.value_at(w, "x", t)
    with pytest.raises(bench.SimError, match="outside the waveform"):
        bench.extreme(w, "x", *((t, 1.0) if t < 0 else (0.0, t)))


ICARUS_GARBLES = {
    "missing_sample": (lambda l: [x for x in l if not x.startswith("S 3 1 ")], r"samples missing \(first: cycle 3 sample 1\)"),
    "unparsable": (lambda l: [x if not x.startswith("S 2 0 ") else "S 2 0 q\n" for x in l], "does not parse"),
    "repeated": (lambda l: l + [next(x for x in l if x.startswith("S 0 0 "))], "unexpected or repeated"),
}


@pytest.mark.parametrize("how", list(ICARUS_GARBLES))
def test_garbled_icarus_log(how, control):
    from afpg.charz.functional import vector_order
    from afpg.charz.grid import phases
    from afpg.charz.stimulus import sample_times
    spec = next(s for s in LIBRARY if s.name == CELL)
    vectors = vector_order(spec.depth)
    times = sample_times(phases(spec), spec.gate_type, len(vectors))
    lines = (control / "verilog" / "vvp.log").read_text().splitlines(keepends=True)
    assert icarus.read_samples("".join(lines), times, "vvp.log")      # the control reads
    edit, named = ICARUS_GARBLES[how]
    with pytest.raises(icarus.IcarusError, match=named):
        icarus.read_samples("".join(edit(lines)), times, "vvp.log")


# ---- arc re-simulation ----------------------------------------------------------

def drop_rising_edge(path):
    """The Liberty without its rising_edge timing groups."""
    text = path.read_text()
    out, i = [], 0
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", text):
        if m.start() < i:
            continue
        depth, j = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            j += 1
        if "rising_edge" in text[m.start():j]:
            out.append(text[i:m.start()])
            i = j
    path.write_text("".join(out) + text[i:])


# a garbled Liberty is named by afpg.charz.libread with its file and line
LIB_GARBLES = {"removed": "missing input", "emptied": "empty",
               "truncated": r"\.lib:\d+: (the file ends inside|a string never closed)",
               "unparsable": r"\.lib:2: expected an attribute or group name",
               "no_rising_edge": "no single rising_edge timing group",
               "no_time_unit": r"library\(\w+\) states no time_unit",
               "garbled_cap_unit": r"capacitive_load_unit \['1', 'kohm'\] is not a capacitance"}
# a unit line dropped or garbled: the file's numbers have no known unit
UNIT_EDITS = {"no_time_unit": ('  time_unit : "1ns";\n', ""),
              "garbled_cap_unit": ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,kohm);")}


@pytest.mark.parametrize("how", list(LIB_GARBLES))
def test_arccheck_garbled_liberty(how, tmp_path):
    lib = copy(LIB, tmp_path)
    if how in UNIT_EDITS:
        old, new = UNIT_EDITS[how]
        assert lib.read_text().count(old) == 1
        lib.write_text(lib.read_text().replace(old, new))
    else:
        drop_rising_edge(lib) if how == "no_rising_edge" else garble(lib, how)
    rc, out = stage("afpg.charz.arccheck", CELL, "--corner", CORNER, "--lib", lib,
                    "--netlist", copy(PEX, tmp_path), "--run-dir", tmp_path / "run")
    failed(rc, out, re.escape(str(lib)), LIB_GARBLES[how])
    assert not (tmp_path / "run").exists()


def test_arccheck_garbled_netlist(tmp_path):
    net = copy(PEX, tmp_path)
    garble(net, "truncated")
    rc, out = stage("afpg.charz.arccheck", CELL, "--corner", CORNER, "--lib", copy(LIB, tmp_path),
                    "--netlist", net, "--run-dir", tmp_path / "run")
    failed(rc, out, re.escape(str(net)))
    assert not (tmp_path / "run").exists()


def test_arccheck_says_why_when_x_never_falls(tmp_path):
    """The A1 device cut from the netlist: no crossing, no delay (nan); the
    verdict is FAIL and names the window X did not fall in."""
    net = tmp_path / "cut.spice"
    lines = PEX.read_text().splitlines(keepends=True)
    a1 = [l for l in lines if l.startswith("X") and " A1.t0 " in l]
    assert len(a1) == 1, a1
    net.write_text("".join(l for l in lines if l not in a1))
    rc, out = stage("afpg.charz.arccheck", CELL, "--corner", CORNER, "--lib", copy(LIB, tmp_path),
                    "--netlist", net, "--run-dir", tmp_path / "run")
    assert rc == 1 and re.search(r"X did not fall through VDD/2 between \S+ and \S+ ns.*: FAIL$", out, re.M), out


# ---- twin check ------------------------------------------------------------------

def twin_tree(tmp_path):
    """A build folder holding the type-1 extraction and the type-3 twin's
    extraction and results, as the twin check reads them."""
    build = tmp_path / "build"
    copy(T1_PEX, build / T1 / "ext")
    copy(PEX, build / CELL / "ext")
    copy(RESULTS, build / CELL / "char" / CORNER)
    return build


def twin(build, **kw):
    return stage("afpg.charz.twin", T1, "--corner", CORNER, "--build", build, **kw)


def test_twin_control(tmp_path):
    rc, out = twin(twin_tree(tmp_path))
    assert rc == 0 and f"one circuit with {CELL}" in out, out


def drop_key(path, key="pincap"):
    import json
    res = json.loads(path.read_text())
    del res[key]
    path.write_text(json.dumps(res))


TWIN_RESULTS = {"removed": "missing input", "emptied": "empty", "truncated": "not JSON",
                "unparsable": "not JSON", "no_pincap": "no pincap"}


@pytest.mark.parametrize("how", list(TWIN_RESULTS))
def test_twin_garbled_results(how, tmp_path):
    build = twin_tree(tmp_path)
    res = build / CELL / "char" / CORNER / "results.json"
    drop_key(res) if how == "no_pincap" else garble(res, how)
    rc, out = twin(build)
    failed(rc, out, re.escape(str(res)), TWIN_RESULTS[how])


TWIN_NETLIST = {"removed": "missing input", "emptied": "empty", "truncated": r"has no \.ends|incomplete card",
                "unparsable": "line 2 does not parse", "no_subckt": rf"no \.subckt {CELL}"}


@pytest.mark.parametrize("how", list(TWIN_NETLIST))
def test_twin_garbled_netlist(how, tmp_path):
    build = twin_tree(tmp_path)
    net = build / CELL / "ext" / PEX.name
    garble_netlist(net, how)
    rc, out = twin(build)
    failed(rc, out, re.escape(str(net)), TWIN_NETLIST[how])


def test_liberty_of_a_twin_fails_on_truncated_results(tmp_path):
    """The product's path: afpg.liberty on the type-1 cell takes the twin's
    results through the twin check, and fails naming the file."""
    build = twin_tree(tmp_path)
    copy(B / T1 / f"{T1}.lef", build / T1)        # afpg.liberty reads the area first
    res = build / CELL / "char" / CORNER / "results.json"
    garble(res, "truncated")
    rc, out = stage("afpg.liberty", T1, "--corner", CORNER, "--out", tmp_path / "t1.lib", cwd=tmp_path)
    failed(rc, out, "results.json: not JSON")
    assert not (tmp_path / "t1.lib").exists()
