# Sourced by .ci/run: install what CI uses when it is missing, or stop naming
# what cannot be installed. Every install's exit status is checked, and each
# module is imported again afterwards, so a refused install never passes.
# Packages come from PyPI only for modules the project imports (pytest, numpy,
# klayout) and from Debian only for the EDA tools it runs.

setup_fail() { echo "setup: $*"; exit 1; }

# python3 runs afpg and the tests: pytest, numpy and klayout.
py_missing() { "$1" - "${@:2}" <<'PY'
import importlib.util, sys
print(" ".join(m for m in sys.argv[1:] if importlib.util.find_spec(m) is None))
PY
}
missing=$(py_missing python3 pytest numpy klayout) || setup_fail "python3 does not run ($(command -v python3))"
if [ -n "$missing" ]; then
  echo "setup: $(command -v python3) lacks: $missing; installing"
  if ! python3 -m pip install -q $missing; then
    # a distribution's own python3 refuses pip (PEP 668): a virtual
    # environment that still sees its site packages, first on PATH
    venv=$PWD/build/ci-venv
    echo "setup: pip refused; installing into the virtual environment $venv"
    python3 -m venv --system-site-packages "$venv" || setup_fail "cannot make a virtual environment for python3 (Debian: apt-get install python3-venv)"
    "$venv/bin/python3" -m pip install -q $missing || setup_fail "cannot install $missing into $venv"
    export PATH="$venv/bin:$PATH"
  fi
  missing=$(py_missing python3 pytest numpy klayout)
  [ -z "$missing" ] || setup_fail "$(command -v python3) still lacks: $missing"
fi

# $PYTHON_EXE runs the kit's DRC and LVS runners: numpy and klayout.
[ -x "$PYTHON_EXE" ] || setup_fail "the kit runners' Python PYTHON_EXE=$PYTHON_EXE is missing"
missing=$(py_missing "$PYTHON_EXE" numpy klayout) || setup_fail "PYTHON_EXE=$PYTHON_EXE does not run"
if [ -n "$missing" ]; then
  echo "setup: $PYTHON_EXE lacks: $missing; installing"
  "$PYTHON_EXE" -m pip install -q $missing || setup_fail "cannot install $missing for $PYTHON_EXE"
  missing=$(py_missing "$PYTHON_EXE" numpy klayout)
  [ -z "$missing" ] || setup_fail "$PYTHON_EXE still lacks: $missing"
fi

# EDA tools: those Debian packages, from apt when missing; OpenROAD and
# OpenSTA come with the machine only.
declare -A DEBIAN=([magic]=magic [netgen]=netgen-lvs [ngspice]=ngspice [klayout]=klayout
                   [yosys]=yosys [iverilog]=iverilog [vvp]=iverilog [make]=make [git]=git)
for tool in magic netgen ngspice klayout openroad sta yosys iverilog vvp make git; do
  command -v "$tool" >/dev/null && continue
  pkg=${DEBIAN[$tool]:-}
  [ -n "$pkg" ] || setup_fail "missing tool: $tool (no Debian package; it comes with the machine)"
  echo "setup: missing tool $tool; apt-get install $pkg"
  { apt-get update -qq && apt-get install -y -qq "$pkg"; } >/dev/null 2>&1 \
    || setup_fail "missing tool: $tool (apt-get install $pkg failed)"
  command -v "$tool" >/dev/null || setup_fail "missing tool: $tool after apt-get install $pkg"
done
[ -f "$FLOW_HOME/Makefile" ] || setup_fail "missing OpenROAD-flow-scripts at FLOW_HOME=$FLOW_HOME"
echo "setup: python3 $(command -v python3), PYTHON_EXE $PYTHON_EXE, tools on PATH"
