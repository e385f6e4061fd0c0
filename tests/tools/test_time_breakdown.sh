#!/usr/bin/env bash
# Known answers for tools/time_breakdown and tools/ngspice_timed on made-up runs
set -uo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh

cat > "$work/times.log" <<'LOG'
120.0 0.0 0 /x/build/signoff/sawquell/spec/model/typical -b tuning_0.sp
60.0 0.0 0 /x/build/signoff/sawquell/spec/model/typical -b tuning_1.sp
30 6 0 /x/build/signoff/sawquell/spec/pump/typical_sample_3 -b pump_0.40_spur.sp
24 0 1 /x/build/signoff/sawquell/spec/pump/typical_sample_4 -b pump_0.40_spur.sp
12 0 0 /x/build/signoff/sawquell/spec/loop/slow/model -b pump_dc.sp
LOG
out=$(tools/time_breakdown "$work/times.log")
check "model at typical, two runs, 3.0 minutes" 'echo "$out" | grep -q "^| model | typical | 2 | 3.0 | tuning_N.sp 3.0 (2) |$"'
check "samples grouped, system time counted" 'echo "$out" | grep -q "^| pump | typical samples | 2 | 1.0 |"'
check "a lane folder counts under its bench and corner" 'echo "$out" | grep -q "^| loop | slow | 1 | 0.2 |"'
check "largest first" '[ "$(echo "$out" | sed -n 3p | cut -d"|" -f2)" = " model " ]'
check "total and the failed run" 'echo "$out" | grep -q "^Total: 4.2 processor minutes in 5 ngspice runs (1 exited with an error)$"'
echo "12 zero 0 /x -b a.sp" > "$work/garbled.log"
check "a garbled line fails" '! tools/time_breakdown "$work/garbled.log" > /dev/null 2>&1'
: > "$work/empty.log"
check "an empty log fails" '! tools/time_breakdown "$work/empty.log" > /dev/null 2>&1'
check "a missing log fails" '! tools/time_breakdown "$work/none.log" > /dev/null 2>&1'

# The wrapper runs the next ngspice on PATH and records it
mkdir -p "$work/bin"
printf '#!/usr/bin/env bash\necho "fake ngspice $*"\nexit 3\n' > "$work/bin/ngspice"
chmod +x "$work/bin/ngspice"
root=$(pwd)
result=$(cd "$work" && SAWQUELL_NGSPICE_TIMES=$work/run.log PATH=$root/tools/ngspice_timed:$work/bin:$PATH ngspice -b deck.sp)
status=$?
check "wrapper passes output through" '[ "$result" = "fake ngspice -b deck.sp" ]'
check "wrapper keeps the exit status" '[ $status = 3 ]'
check "wrapper records the run" 'grep -q "^[0-9.]* [0-9.]* 3 $work -b deck.sp$" "$work/run.log"'

[ $failures = 0 ] || { echo "test_time_breakdown: $failures failed"; exit 1; }
