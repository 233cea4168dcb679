#!/bin/bash
# each block's shortest benches at every crossing corner, on the extracted core; logs in build/crossings
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/crossings
jobs=${JOBS:-3}
for bench in ac noise loop margin soa; do
    signoff sim crossings/crossings.toml "$bench" -j "$jobs" --out "build/crossings/$bench" 2>&1 | grep -v '^Not a sign-off'
done

# the default 10 us ramp carries the dips, HOLD's levels and the IREF cases; the own rows also read 1 us and 1 ms
signoff sim crossings/crossings.toml startup -j "$jobs" --out build/crossings/startup 2>&1 | grep -v '^Not a sign-off'
signoff sim crossings/crossings.toml startup --at tramp=1u,1m -j "$jobs" --out build/crossings/startup_ramps 2>&1 | grep -v '^Not a sign-off'

for corner in sf_hot sf_cold fs_hot fs_cold; do
    signoff sim crossings/crossings.toml teststep --corner "$corner" --samples 12 -j "$jobs" --out "build/crossings/teststep_$corner" 2>&1 | grep -v '^Not a sign-off'
done
