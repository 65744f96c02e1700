#!/usr/bin/env bash
# sign-off of every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

failed=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "signoff run $config"
  signoff run "$config" | tee "build/signoff_$(basename "$config" .toml).log"
  verdict=$(tail -n 1 "build/signoff_$(basename "$config" .toml).log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "$config: $verdict"; failed=1 ;;
  esac
done

echo "pending rows (signoff/pending):"
cat signoff/pending
exit $failed
