#!/usr/bin/env bash
# The vtune monitor's thresholds at slow process and -40 C with the bias
# generator as shipped, from the model bench's monitor deck alone.
# Run from the clone's root: runs/model/monitor-slow-cold/run.sh
set -euo pipefail
here=runs/model/monitor-slow-cold
printf 'include = "signoff/sawquell.toml"\nname = "sawquell-monitor-cold"\n\n[[bench]]\nname = "monitor_deck"\ncommand = "%s/monitor_deck"\ncell = ["bias_gen", "vtune_monitor"]\nminutes = 10\n' \
    "$here" > build/monitor-cold.toml
signoff sim build/monitor-cold.toml monitor_deck --corner slow --at temp=-40 --out build/signoff/monitor-cold \
    > build/monitor-cold.log 2>&1 || { tail build/monitor-cold.log; exit 1; }
folders=(build/signoff/monitor-cold/spec/monitor_deck/*/)
{
    echo "# model bench's monitor deck at slow, 1.14 V and -40 C, $(date -u +%Y-%m-%d), commit $(git rev-parse --short HEAD)"
    grep -E '^[a-z_]+_v = ' "${folders[0]}command.log"
} > "$here/figures.txt"
cat "$here/figures.txt"
