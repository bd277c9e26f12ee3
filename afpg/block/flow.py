"""The block through OpenROAD-flow-scripts as installed (never edited):

    make -C $FLOW_HOME DESIGN_CONFIG=tests/cases/block/config.mk \\
         WORK_HOME=build/block/orfs AFPG_LIB=build/release finish <6_final.cdl>

The design config, SDC and netlist are the project's (tests/cases/block/); the
library goes in as the platform's additional inputs from a release tree. The
work folder is emptied first: the flow's own Make does not see a changed LEF
or Liberty of an additional library, so a partial rerun could mix views.

The flow's tools are the ones on PATH, handed to its Make by name (left to
itself it takes its own install folder, so a tool missing from PATH would go
unnoticed); a tool missing, a Make that fails or is cut short, or an output it
should have written and did not is a FlowError naming it.
"""
import os
import pathlib
import shutil
import subprocess

from ..inputs import InputError, need

FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = pathlib.Path("tests/cases/block/config.mk").resolve()
PLATFORM = "ihp-sg13g2"
# The flow's one RC corner: the platform's RCX_RULES (its config.mk), model 0
# (final_report.tcl extracts 6_final.spef with -ext_model_index 0).
RC_CORNER = "rcx_patterns.rules:0"
# Flow variable -> program on PATH (KLAYOUT_CMD: the GDS merge of the last stage)
TOOLS = {"YOSYS_EXE": "yosys", "OPENROAD_EXE": "openroad", "OPENSTA_EXE": "sta",
         "KLAYOUT_CMD": "klayout"}


class FlowError(RuntimeError):
    """The flow did not run to its end: a tool missing, Make failing or killed."""


def make_env() -> dict:
    """The environment for a Make of another Makefile (the flow's, a config's):
    without this project's Make's MAKEFLAGS, whose -j / -k made the flow lose its own
    intermediate targets (2_1_floorplan.sdc)."""
    return {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


class Flow:
    """Where one run of the flow keeps its results, reports and logs."""

    def __init__(self, work: pathlib.Path, design: str):
        self.work = pathlib.Path(work).resolve()
        tail = pathlib.Path(PLATFORM) / design / "base"
        self.results = self.work / "results" / tail
        self.reports = self.work / "reports" / tail
        self.logs = self.work / "logs" / tail
        self.synth_v = self.results / "1_2_yosys.v"     # Yosys, after synthesis
        self.final_v = self.results / "6_final.v"       # routed, fillers left out
        self.final_def = self.results / "6_final.def"
        self.final_gds = self.results / "6_final.gds"
        self.final_cdl = self.results / "6_final.cdl"   # OpenROAD write_cdl, top only
        self.final_spef = self.results / "6_final.spef"  # OpenRCX, the platform's rules
        self.route_drc = self.reports / "5_route_drc.rpt"
        self.route_log = self.logs / "5_2_route.log"

    def outputs(self) -> list:
        """Every flow output the sign-off reads."""
        return [self.synth_v, self.final_v, self.final_def, self.final_gds, self.final_cdl,
                self.final_spef, self.route_log]

    def router_violations(self) -> int:
        """Violations the detailed router left. Its report lists each one and
        is empty when there are none, so the count is read from the router's
        log too ("Number of violations = N" after its last iteration) and the
        two must agree."""
        log = need(self.route_log, "detailed router log").read_text(errors="replace")
        said = [l.split("=")[-1].strip(" .") for l in log.splitlines()
                if "Number of violations =" in l]
        if not said:
            raise InputError(f"{self.route_log}: no 'Number of violations' line (router did not finish)")
        try:
            n = int(said[-1])
        except ValueError:
            raise InputError(f"{self.route_log}: cannot read violation count {said[-1]!r}") from None
        if not self.route_drc.is_file():
            raise FileNotFoundError(f"missing input {self.route_drc} (router DRC report)")
        listed = sum(1 for l in self.route_drc.read_text(errors="replace").splitlines()
                     if l.strip().startswith("violation type:"))
        if listed != n:
            raise InputError(f"{self.route_drc}: lists {listed} violations, {self.route_log.name} says {n}")
        return n


def tools() -> dict:
    """Flow variable -> the tool's path on PATH; FlowError naming any missing."""
    found = {var: shutil.which(prog) for var, prog in TOOLS.items()}
    missing = [TOOLS[v] for v, p in found.items() if p is None]
    if shutil.which("make") is None:
        missing.insert(0, "make")
    if missing:
        raise FlowError(f"not found on PATH: {', '.join(missing)}")
    return found


def run(work: pathlib.Path, design: str, release: pathlib.Path, echo, cores: int) -> Flow:
    """Run the flow to the final GDS and OpenROAD's CDL; echo each stage as it
    starts. FlowError if a tool is missing, Make fails or is killed, or an
    output is missing or empty afterwards."""
    exe = tools()
    flow = Flow(work, design)
    shutil.rmtree(flow.work, ignore_errors=True)
    flow.work.mkdir(parents=True)
    cmd = ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={flow.work}", f"AFPG_LIB={release.resolve()}", f"NUM_CORES={cores}",
           *(f"{var}={path}" for var, path in exe.items()), "finish", str(flow.final_cdl)]
    tail = []
    with open(flow.work / "flow.log", "w") as log:
        p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             stdin=subprocess.DEVNULL, env=make_env())
        for line in p.stdout:
            log.write(line)
            tail = (tail + [line.strip()])[-3:]
            if line.startswith("Running ") or "[ERROR" in line:
                echo(f"  flow: {line.strip()}")
        rc = p.wait()
    if rc:
        raise FlowError(f"make exit {rc} (see {flow.work}/flow.log; last: {' | '.join(tail)})")
    for out in flow.outputs():
        need(out, "flow output")
    return flow
