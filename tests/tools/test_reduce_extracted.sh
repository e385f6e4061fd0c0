#!/usr/bin/env bash
# Known answers for tools/reduce_extracted on a made-up netlist (tests/cases/reduce_extracted_in.spice)
set -uo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh

tools/reduce_extracted tests/cases/reduce_extracted_in.spice "$work/out.spice" > "$work/log"
out=$(grep -v '^\*' "$work/out.spice")
cap() { awk -v a="$1" -v b="$2" '$1 ~ /^C/ && (($2 == a && $3 == b) || ($2 == b && $3 == a)) { printf "%.4g", $4 * 1e15 }' "$work/out.spice"; }
check "equal switches merged, m = 2" 'echo "$out" | grep -q "^X0 a g b vss sg13_lv_nmos .*as=0.68p.* m=2$"'
check "a switch with other parameters kept apart" 'echo "$out" | grep -q "^X2 a g b vss sg13_lv_nmos .*as=0 ps=0"'
check "multipliers added" 'echo "$out" | grep -q "^X3 a b cap_cmim l=1.9u w=1.9u m=3$"'
check "the shorted dummy dropped" '! echo "$out" | grep -q "^X5 "'
check "the rest kept" 'echo "$out" | grep -q "^X6 g s vdd vdd sg13_lv_pmos w=1u l=0.13u$"'
# a-b: 1 + 2 summed, plus 3 * 6 / 9 = 2 through the floating wire
check "parallel and floating capacitance, a to b 5 fF" '[ "$(cap a b)" = "5" ]'
check "the floating wire gone" '! grep -q " fl " "$work/out.spice"'
check "other couplings kept as they are, a to s 0.5 fF" '[ "$(cap a s)" = "0.5" ]'
check "and capacitors to ground, a to vss 4 fF" '[ "$(cap a vss)" = "4" ]'
check "the summary line" 'grep -q "7 devices to 4 (1 shorted dummies dropped); 6 capacitors to 3, 1 floating wires folded into their neighbours; 16.50 fF to 9.50 fF" "$work/log"'
printf '.subckt c a b\nL1 a b 1n\n.ends c\n' > "$work/bad.spice"
check "an unknown line stops it" '! tools/reduce_extracted "$work/bad.spice" "$work/bad_out.spice" > /dev/null 2>&1'
check "a netlist without .ends stops it" '! { printf ".subckt c a b\nC1 a b 1f\n" > "$work/noends.spice"; tools/reduce_extracted "$work/noends.spice" "$work/y.spice" > /dev/null 2>&1; }'
[ $failures = 0 ] || { echo "test_reduce_extracted: $failures failed"; exit 1; }
