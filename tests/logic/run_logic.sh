#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."
mkdir -p build/logic
iverilog -g2012 -Wall -o build/logic/empico_cal_tb.vvp rtl/empico_cal.sv tests/logic/empico_cal_tb.sv
vvp -n build/logic/empico_cal_tb.vvp > build/logic/empico_cal_tb.log || true
cat build/logic/empico_cal_tb.log
tail -n 1 build/logic/empico_cal_tb.log | grep -q '^[0-9]* passed, 0 failed$'
