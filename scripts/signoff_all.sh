#!/usr/bin/env bash
# sign off every configuration at once
set -uo pipefail

mkdir -p build/logs
pids=()
names=()

# start each configuration
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    echo "signoff_all: starting $config, log in build/logs/signoff_$name.log"
    signoff run "$config" > "build/logs/signoff_$name.log" 2>&1 &
    pids+=("$!")
    names+=("$name")
done
[ "${#pids[@]}" -gt 0 ] || { echo "signoff_all: no configuration in signoff/"; exit 1; }

# wait for all, then show each log whole
status=0
for index in "${!pids[@]}"; do
    wait "${pids[$index]}" || status=1
done
for name in "${names[@]}"; do
    echo "=== signoff run signoff/$name.toml"
    cat "build/logs/signoff_$name.log"
done
exit "$status"
