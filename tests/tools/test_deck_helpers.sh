#!/usr/bin/env bash
# Known answers for bias_ic_lines and run_shared_here in tools/vco_deck.sh, on made-up files
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh
source tools/vco_deck.sh

# bias_ic_lines: every xbias node in file order, other nodes left out
cat > "$work/bias.nodes" <<'NODES'
vdd = 1.2
xbias.nbias = 0.512
xvco.tail = 0.3
xbias.xstart.n1 = -0.25
NODES
lines=$(bias_ic_lines xdut. "$work/bias.nodes")
check "bias_ic_lines, first line" '[ "$(echo "$lines" | sed -n 1p)" = ".ic v(xdut.xbias.nbias)=0.512" ]'
check "bias_ic_lines, continuation" '[ "$(echo "$lines" | sed -n 2p)" = "+ v(xdut.xbias.xstart.n1)=-0.25" ]'
check "bias_ic_lines, other nodes left out" '[ "$(echo "$lines" | grep -c .)" = 2 ]'
check "bias_ic_lines, no prefix" '[ "$(bias_ic_lines "" "$work/bias.nodes" | sed -n 1p)" = ".ic v(xbias.nbias)=0.512" ]'
printf 'vdd = 1.2\n' > "$work/none.nodes"
check "bias_ic_lines fails without generator nodes" '! bias_ic_lines "" "$work/none.nodes" > /dev/null 2>&1'
check "bias_ic_lines fails on a missing file" '! bias_ic_lines "" "$work/missing.nodes" > /dev/null 2>&1'

# run_shared_here: the second bench reads the first bench's waves, and its own
# ngspice never runs
mkdir -p "$work/run/spec/a/typical" "$work/run/spec/b/typical" "$work/bin"
cat > "$work/bin/ngspice" <<'FAKE'
#!/usr/bin/env bash
# stands in for ngspice: counts its runs and writes the deck's wave file
echo run >> "$COUNT_FILE"
echo "0 1" > waves.txt
echo "done"
FAKE
chmod +x "$work/bin/ngspice"
printf '* made-up deck\nr1 a 0 1k\n.end\n' > "$work/deck.sp"
export COUNT_FILE=$work/count
for bench in a b; do
    (
        export PATH=$work/bin:$PATH SIGNOFF_DIR=$work/run/spec/$bench/typical
        cd "$SIGNOFF_DIR" && cp "$work/deck.sp" deck_x.sp && run_shared_here deck_x.sp deck_x.log
    ) || echo "run_shared_here failed in $bench"
done
check "run_shared_here runs the deck once" '[ "$(grep -c . "$work/count")" = 1 ]'
check "run_shared_here copies the waves to both benches" \
    '[ -f "$work/run/spec/a/typical/waves.txt" ] && [ -f "$work/run/spec/b/typical/waves.txt" ]'
check "run_shared_here leaves the store's own files" '[ ! -f "$work/run/spec/b/typical/done" ]'
check "run_shared_here writes the log" 'grep -q "^done$" "$work/run/spec/b/typical/deck_x.log"'

[ $failures = 0 ] || { echo "test_deck_helpers: $failures failed"; exit 1; }
