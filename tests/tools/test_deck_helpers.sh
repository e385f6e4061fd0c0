#!/usr/bin/env bash
# Known answers for bias_ic_lines, run_ngspice and vco_holds in tools/vco_deck.sh, on made-up files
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

# run_ngspice: a clean log passes; an error line, a stopped step or a crash fails
mkdir -p "$work/bin"
cat > "$work/bin/ngspice" <<'FAKE'
#!/usr/bin/env bash
# stands in for ngspice: prints what FAKE_LOG holds and exits with FAKE_STATUS
printf '%b' "$FAKE_LOG"
exit "${FAKE_STATUS:-0}"
FAKE
chmod +x "$work/bin/ngspice"
printf '* made-up deck\nr1 a 0 1k\n.end\n' > "$work/deck.sp"
fake() {  # log status
    (cd "$work" && PATH=$work/bin:$PATH FAKE_LOG=$1 FAKE_STATUS=$2 run_ngspice deck.sp deck.log) > /dev/null 2>&1
}
check "run_ngspice passes a clean run" 'fake "Note: done\n" 0'
check "run_ngspice writes the log" 'fake "Note: done\n" 0 && grep -q "^Note: done$" "$work/deck.log"'
check "run_ngspice fails on an error line" '! fake "Error: no such device\n" 0'
check "run_ngspice fails on a stopped step" '! fake "doAnalyses: TRAN:  Timestep too small\n" 0'
check "run_ngspice fails on a crash" '! fake "" 1'

# vco_holds: the tail gate, the divider input, four blocks and six bits, each
# let go before the window
holds=$(vco_holds)
check "vco_holds, tail gate" '[ "$(echo "$holds" | grep -c "^xhold_tail xvco.xcore.tailgate weight_tail")" = 1 ]'
check "vco_holds, divider input" 'echo "$holds" | grep -q "^xhold_clock xdiv.ckp xdiv.ckn weight pair_hold"'
check "vco_holds, three gate pairs and a control node a block" '[ "$(echo "$holds" | grep -c "^xhold_[gc].*xblock")" = 16 ]'
check "vco_holds, six bits" '[ "$(echo "$holds" | grep -c "^xhold_bit")" = 6 ]'
check "vco_holds, bit 5 32 times bit 0" \
    'echo "$holds" | grep -q "^xhold_bit0 .* g=0.18m$" && echo "$holds" | grep -q "^xhold_bit5 .* g=5.76m$"'
check "vco_hold_cells, two subcircuits and no hold" \
    '[ "$(vco_hold_cells | grep -c "^.subckt")" = 2 ] && ! vco_hold_cells | grep -q "^xhold"'
check "vco_holds fails when the tail gate is let go in the window" \
    '! (vco_tail_release_ns=2.1; vco_holds > /dev/null 2>&1)'
check "vco_holds fails when the window ends before it starts" '! (vco_stop_ns=1.9; vco_holds > /dev/null 2>&1)'
check "vco_deck writes no deck when a hold reaches the window" \
    '! (vco_tail_release_ns=2.2; cd "$work" && vco_deck vco held.sp held "0" "0.6" > /dev/null 2>&1) && [ ! -e "$work/held.sp" ]'

[ $failures = 0 ] || { echo "test_deck_helpers: $failures failed"; exit 1; }
