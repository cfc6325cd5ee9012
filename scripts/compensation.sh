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
for tree in . "$variant"; do
    echo "compensation: decision at $corner, 1 Gb/s, zero density 0.5 in $tree"
    (cd "$tree" && signoff sim signoff/apc.toml decision --corner "$corner" --at rate=1e9 --at zd=0.5 --samples 0 \
        --out build/signoff/compensation) | grep -o "error_ua=[-0-9.e+]*" | sed "s|^|$tree: |"
done
