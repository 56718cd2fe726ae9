#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# abc can hang on a long TMPDIR
export TMPDIR=/tmp

rm -rf "$root/build/flow"
mkdir -p "$root/build/flow"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"
