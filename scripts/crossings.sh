#!/usr/bin/env bash
# Corner crossings
# Runs each block's shortest bench once at every crossing corner of
# benches/crossings.toml and prints each row's verdict. Not part of CI.
set -euo pipefail
cd "$(dirname "$0")/.."

corners="ss_cold_high_supply ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high"
benches="core_dc startup latch_trip dac_static databuf_edges decision"
out=build/crossings
mkdir -p "$out"

# Run one bench at one crossing
run() {
    local bench=$1 corner=$2 log=$out/$1.$2.log
    local cases=()
    # The decision bench runs its hardest case alone
    [ "$bench" = decision ] && cases=(--at rate=1e9 --at zd=0.75 --samples 0)
    echo "crossings: $bench at $corner"
    local status=0
    signoff sim benches/crossings.toml "$bench" --corner "$corner" "${cases[@]}" -j 1 \
        --out "$out/$bench.$corner" > "$log" 2>&1 || status=$?
    # signoff sim also exits non-zero when a row is missed
    if [ "$status" -ne 0 ]; then
        echo "crossings: $bench at $corner exited $status, see $log"
    fi
    if ! grep -q "^$bench $corner" "$log"; then
        echo "crossings: $bench at $corner printed no figures"
    fi
}

jobs=${JOBS:-4}
for bench in $benches; do
    for corner in $corners; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
        run "$bench" "$corner" &
    done
done
wait

# Verdicts, one line a row
echo "crossings: verdicts"
grep -h "^row " "$out"/*.log | sed 's/^row /  /'
