#!/usr/bin/env bash
# Decision point with and without the compensation network
set -euo pipefail
cd "$(dirname "$0")/.."

corner=${1:-tt}
variant=build/variant/no_compensation
rm -rf "$variant"
mkdir -p "$variant"

# Copy the tracked tree and take the compensation switch out of the copy
echo "compensation: copying the project to $variant"
git ls-files -z | xargs -0 -I{} cp --parents {} "$variant"
patch -s -p1 -d "$variant" < tests/variants/no_compensation.patch

# Run one decision case in each
# The patch changes the core's schematic, not its drawn layout, so both runs
# simulate the schematic. The figure is read from the run's table of values,
# since signoff shortens the line that it prints.
for tree in . "$variant"; do
    echo "compensation: decision at $corner, 1 Gb/s, zero density 0.5 in $tree"
    log="$tree/build/signoff/compensation.log"
    mkdir -p "$tree/build/signoff"
    (cd "$tree" && signoff sim signoff/apc.toml decision --corner "$corner" --at rate=1e9 --at zd=0.5 --samples 0 \
        --schematic --out build/signoff/compensation) > "$log" 2>&1 || true
    error=$(awk -F, '$1 == "decision_error" { print $3 }' "$tree/build/signoff/compensation/spec/values.csv" 2>/dev/null || true)
    if [ -n "$error" ]; then
        echo "$tree: error_ua=$error"
    elif [ "$tree" = . ]; then
        echo "compensation: the design gave no decision_error figure, see $log" >&2
        exit 1
    else
        echo "$tree: no decision point, see $log"
    fi
done
