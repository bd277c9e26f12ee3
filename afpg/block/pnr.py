"""Place and route: run tests/cases/block/afpg_pipe.tcl in batch OpenROAD."""
import os
import pathlib
import subprocess

from .. import tech

CASES = pathlib.Path("tests/cases/block")
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
THREADS = 2          # the machine is shared: at most two cores


def run(views: dict, out: pathlib.Path, echo, clocks) -> dict:
    """Run the flow; echo each STEP line as it comes; return metrics.txt as a dict."""
    paths = lambda k: " ".join(str(p) for p in views[k])
    env = dict(os.environ,
               OUT=str(out), THREADS=str(THREADS),
               TECH_LEF=str(tech.KIT_TECH_LEF), KIT_LEF=str(tech.KIT_LEF),
               CELL_LEFS=paths("lef"), KIT_LIB=str(tech.KIT_LIB_TYP),
               CELL_LIBS=paths("lib"), VERILOG=str(CASES / "afpg_pipe.v"),
               SDC=str(CASES / "afpg_pipe.sdc"), KIT_CDL=str(tech.KIT_CDL),
               CELL_CDLS=paths("cdl"), DOUBLE_SITE=tech.SITE_NAME,
               SETRC=str(PLATFORM / "setRC.tcl"), RCX_RULES=str(PLATFORM / "rcx_patterns.rules"),
               CLOCKS=" ".join(clocks), CORE_W="36.0", DOUBLE_ROWS="4", DENSITY="0.5")
    (out / "metrics.txt").unlink(missing_ok=True)
    with open(out / "pnr.log", "w") as log:
        p = subprocess.Popen(["openroad", "-no_init", "-no_splash", "-exit",
                              str(CASES / "afpg_pipe.tcl")],
                             env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, stdin=subprocess.DEVNULL)
        for line in p.stdout:
            log.write(line)
            if line.startswith("STEP "):
                echo(f"  openroad: {line[5:].strip()}")
        rc = p.wait()
    metrics = {}
    if (out / "metrics.txt").exists():
        for line in (out / "metrics.txt").read_text().splitlines():
            k, _, v = line.partition(" ")
            metrics[k] = v
    metrics["openroad_rc"] = str(rc)
    return metrics
