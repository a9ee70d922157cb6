#!/usr/bin/env bash
set -e
cd "$(dirname "$0")/../.."
make -s cosim-smoke
