"""The block through OpenROAD-flow-scripts as installed (never edited):

    make -C $FLOW_HOME DESIGN_CONFIG=tests/cases/block/config.mk \\
         WORK_HOME=build/block/orfs AFPG_LIB=build/release finish <6_final.cdl>

The design config, SDC and netlist are the project's (tests/cases/block/); the
library goes in as the platform's additional inputs from a release tree. The
work folder is emptied first: the flow's own Make does not see a changed LEF
or Liberty of an additional library, so a partial rerun could mix views.
"""
import os
import pathlib
import shutil
import subprocess

FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = pathlib.Path("tests/cases/block/config.mk").resolve()
PLATFORM = "ihp-sg13g2"
# The flow's one RC corner: the platform's RCX_RULES (its config.mk), model 0
# (final_report.tcl extracts 6_final.spef with -ext_model_index 0).
RC_CORNER = "rcx_patterns.rules:0"


def make_env() -> dict:
    """The environment for a Make of another Makefile (the flow's, a config's):
    without our Make's MAKEFLAGS, whose -j / -k made the flow lose its own
    intermediate targets (2_1_floorplan.sdc)."""
    return {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


class Flow:
    """Where one run of the flow keeps its results, reports and logs."""

    def __init__(self, work: pathlib.Path, design: str):
        self.work = work.resolve()
        tail = pathlib.Path(PLATFORM) / design / "base"
        self.results = self.work / "results" / tail
        self.reports = self.work / "reports" / tail
        self.synth_v = self.results / "1_2_yosys.v"     # Yosys, after synthesis
        self.final_v = self.results / "6_final.v"       # routed, fillers left out
        self.final_def = self.results / "6_final.def"
        self.final_gds = self.results / "6_final.gds"
        self.final_cdl = self.results / "6_final.cdl"   # OpenROAD write_cdl, top only
        self.final_spef = self.results / "6_final.spef"  # OpenRCX, the platform's rules

    def router_violations(self):
        """Violations the detailed router left (its DRC report), None if it never ran."""
        rpt = self.reports / "5_route_drc.rpt"
        if not rpt.exists():
            return None
        return sum(1 for l in rpt.read_text().splitlines() if l.strip().startswith("violation type:"))


def run(work: pathlib.Path, design: str, release: pathlib.Path, echo, cores: int) -> tuple:
    """Run the flow to the final GDS and OpenROAD's CDL; echo each stage as it
    starts. Returns (Flow, make exit code)."""
    flow = Flow(work, design)
    shutil.rmtree(flow.work, ignore_errors=True)
    flow.work.mkdir(parents=True)
    cmd = ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={flow.work}", f"AFPG_LIB={release.resolve()}", f"NUM_CORES={cores}",
           "finish", str(flow.final_cdl)]
    with open(flow.work / "flow.log", "w") as log:
        p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             stdin=subprocess.DEVNULL, env=make_env())
        for line in p.stdout:
            log.write(line)
            if line.startswith("Running ") or "[ERROR" in line:
                echo(f"  flow: {line.strip()}")
        rc = p.wait()
    return flow, rc
