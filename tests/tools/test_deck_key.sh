#!/usr/bin/env bash
# Known answers for tools/deck_key on made-up decks
set -uo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh

# two netlists of one run: the same cells, in another order, with another cell list and header comment
cat > "$work/header.spice" <<'SPICE'
* typical
.temp 25
.param vdd=1.2
SPICE
cat > "$work/cells_a.spice" <<'SPICE'
* The cells of bench a
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt top in out
x1 in mid leaf
x2 mid out leaf
.ends top
.subckt other p q
r1 p q 2k
.ends other
SPICE
cat > "$work/cells_b.spice" <<'SPICE'
* The cells of bench b
.subckt other p q
r1 p q 3k
.ends other
.subckt top in out
x1 in mid leaf
x2 mid out leaf
.ends top
.subckt unused p q
c1 p q 1p
.ends unused
.subckt leaf a b
r1 a b 1k
.ends leaf
SPICE
deck() {  # file header netlist
    cat > "$1" <<SPICE
* sweep, typical
.include $2
.include $3
xdut in out top
vin in 0 1
.end
SPICE
}
deck "$work/a.sp" "$work/header.spice" "$work/cells_a.spice"
deck "$work/b.sp" "$work/header.spice" "$work/cells_b.spice"
key_a=$(tools/deck_key "$work/a.sp")
key_b=$(tools/deck_key "$work/b.sp")
check "a key of 16 hex digits" '[[ $key_a =~ ^[0-9a-f]{16}$ ]]'
check "cells the deck does not reach leave the key alone" '[ "$key_a" = "$key_b" ]'

# a reached cell two levels down
sed 's/r1 a b 1k/r1 a b 1.1k/' "$work/cells_b.spice" > "$work/cells_c.spice"
deck "$work/c.sp" "$work/header.spice" "$work/cells_c.spice"
check "a nested cell that the deck reaches moves the key" '[ "$(tools/deck_key "$work/c.sp")" != "$key_a" ]'

# the header's corner
sed 's/^\.temp 25/.temp 125/' "$work/header.spice" > "$work/header_hot.spice"
deck "$work/d.sp" "$work/header_hot.spice" "$work/cells_a.spice"
check "the temperature moves the key" '[ "$(tools/deck_key "$work/d.sp")" != "$key_a" ]'

# the deck's own lines
sed 's/vin in 0 1/vin in 0 0.9/' "$work/a.sp" > "$work/e.sp"
check "a source value in the deck moves the key" '[ "$(tools/deck_key "$work/e.sp")" != "$key_a" ]'

# what must fail
check "a missing deck fails" '! tools/deck_key "$work/none.sp" > /dev/null 2>&1'
deck "$work/f.sp" "$work/header.spice" "$work/missing.spice"
check "a missing include fails" '! tools/deck_key "$work/f.sp" > /dev/null 2>&1'
printf '.subckt open a b\nr1 a b 1k\n' > "$work/cells_open.spice"
deck "$work/g.sp" "$work/header.spice" "$work/cells_open.spice"
check "a subcircuit without .ends fails" '! tools/deck_key "$work/g.sp" > /dev/null 2>&1'

[ $failures = 0 ] || { echo "test_deck_key: $failures failed"; exit 1; }
