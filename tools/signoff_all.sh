#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------------
# signoff_all.sh: signoff run on every configuration, then the open list
# ----------------------------------------------------------------------------------------------------
set -uo pipefail

status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    echo "=== signoff run $config"
    signoff run "$config" || status=1
done

echo "=== signoff/pending"
cat signoff/pending
exit $status
