#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names its library after a source ending in .v, so the RTL is linked
# in under that name.
ln -s ../../rtl/cal_ctrl.sv cal_ctrl.v

ngspice vlnggen -- -j 2 cal_ctrl.v < /dev/null > vlnggen.log 2>&1

# vlnggen exits with status 0 even when the build fails
if [ ! -f cal_ctrl.so ]; then
  cat vlnggen.log >&2
  echo "build_cosim: cal_ctrl.so was not built" >&2
  exit 1
fi

echo "built build/cosim/cal_ctrl.so"
