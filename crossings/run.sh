#!/usr/bin/env bash
# runs the shortest bench of each block once at every crossing corner; a missed row does not stop the others
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
signoff=${SIGNOFF:-signoff}
corners=${CROSSING_CORNERS:-ss_cold ff_hot_low_vdd ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc ff_hot_high_rc}
status=0

for corner in $corners; do
    out=build/crossings/$corner
    echo "signoff sim crossings/lna.toml sparam noise startup calibration model --corner $corner --samples 0 -j 2"
    "$signoff" sim crossings/lna.toml sparam noise startup calibration model \
        --corner "$corner" --samples 0 -j 2 --out "$out" > "build/crossings/$corner.log" 2>&1 || status=1
    tail -n 20 "build/crossings/$corner.log"
done

/usr/bin/python3 crossings/table.py build/crossings $corners > build/crossings/table.rst || status=1
exit $status
