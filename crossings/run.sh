#!/bin/bash
# each block's shortest benches at every crossing corner, on the extracted core; logs in build/crossings
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/crossings
for bench in ac noise loop margin startup; do
    signoff sim crossings/crossings.toml "$bench" -j 8 --out "build/crossings/$bench" 2>&1 | grep -v '^Not a sign-off'
done
for corner in sf_hot sf_cold fs_hot fs_cold; do
    signoff sim crossings/crossings.toml teststep --corner "$corner" --samples 12 -j 8 --out "build/crossings/teststep_$corner" 2>&1 | grep -v '^Not a sign-off'
done
