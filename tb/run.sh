#!/bin/sh
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tb
iverilog -g2012 -Wall -o build/tb/scitap_logic_tb.vvp \
    tb/scitap_logic_tb.sv rtl/scitap_logic.sv rtl/scitap_cosim.sv || exit 1
vvp -n build/tb/scitap_logic_tb.vvp > build/tb/rtl.log 2>&1
rc=$?
cat build/tb/rtl.log
if [ $rc -ne 0 ]; then
    echo "simulation failed ($rc)" >&2
    exit 1
fi
# the bench's verdict is its last line
if ! tail -n 1 build/tb/rtl.log | grep -Eq '^failures = [0-9]+$'; then
    echo "the bench gave no failures line" >&2
    exit 1
fi
