#!/usr/bin/env bash
set -e -o pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/tests
make -s test-recombination | tee build/tests/recombination.log
grep -q " 0 failed" build/tests/recombination.log
