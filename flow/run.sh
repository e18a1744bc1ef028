#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME, the folder of the OpenROAD flow scripts, is not set}
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

for tool in make yosys openroad /usr/bin/time; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[[ -f $flow_home/Makefile ]] || fail "no Makefile in FLOW_HOME ($flow_home)"

# the flow's helper scripts run as python3 and import yaml, which the project's venv lacks,
# so a python3 that has it is put first on PATH for the flow alone
python=""
for candidate in "${PYTHON_EXE:-}" /usr/bin/python3; do
  if [[ -n $candidate ]] && "$candidate" -c "import yaml" 2>/dev/null; then python=$candidate; break; fi
done
[[ -n $python ]] || fail "no python3 with the yaml module for the flow's scripts"

# a fresh work folder, so that make reruns every step
rm -rf "$work"
mkdir -p "$work/bin"
ln -s "$python" "$work/bin/python3"

# signoff counts a command bench as one core, so the flow runs on one
status=0
PATH="$work/bin:$PATH" /usr/bin/time -o "$work/time.txt" -f "wall %e s, cpu %U s user and %S s system" \
  make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=1 \
    PYTHON_EXE="$python" \
    finish > "$work/flow.log" 2>&1 || status=$?
if (( status != 0 )); then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped with status $status (log: $work/flow.log)"
fi

echo "flow/run.sh: $(cat "$work/time.txt")" >&2
python3 "$root/flow/report.py" "$work"
