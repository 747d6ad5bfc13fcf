#!/bin/sh
# Gemsaf logic reset test runner
#
# Compiles tests/logic/reset_test.sv with rtl/gemsaf_cal.sv and runs it in Icarus. Prints
# unknown_outputs, and exits non-zero when the test did not finish or printed no figure.
set -eu
cd "$(dirname "$0")/../.."
folder=${SIGNOFF_DIR:-build/reset}
mkdir -p "$folder"

echo "reset: compiling rtl/gemsaf_cal.sv and tests/logic/reset_test.sv"
iverilog -g2012 -Wall -s reset_test -o "$folder/reset_test.vvp" rtl/gemsaf_cal.sv tests/logic/reset_test.sv

echo "reset: running in Icarus, four bands, three assertions each"
vvp -n "$folder/reset_test.vvp" > "$folder/reset_test.log"
cat "$folder/reset_test.log"

grep -q "^reset_test: finished$" "$folder/reset_test.log" || { echo "reset: the test did not finish" >&2; exit 1; }
grep -Eq "^unknown_outputs = [0-9]+$" "$folder/reset_test.log" || { echo "reset: no unknown_outputs figure" >&2; exit 1; }
