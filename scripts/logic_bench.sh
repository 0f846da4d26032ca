#!/usr/bin/env bash
# The logic bench: rtl/filam_ctrl.sv in Icarus on three benches, then their figures.
#   tests/rtl/tb_filam_ctrl.sv     the logic alone on a comparator stand-in (tests/cases/filam_ctrl_sar.txt)
#   tests/rtl/tb_filam_channel.sv  the logic around the channel model (model/params_tt.txt)
#   tests/rtl/tb_filam_reset.sv    unknown outputs after reset
# The channel's timing comes from benches/lib/channel_fixture.inc. Prints failures = N (failed
# checks) and unknown_outputs = M (scripts/logic_figures.py); exits non-zero if a compile or a
# run fails or a summary line is missing or garbled.
# usage: bash scripts/logic_bench.sh WORK_DIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "${1:?usage: logic_bench.sh WORK_DIR}"
work=$(cd "$1" && pwd)
cd "$root"
rm -f "$work"/{ctrl,channel,reset}.{vvp,log,rc}

timing=$(python3 scripts/logic_figures.py timing benches/lib/channel_fixture.inc)
read -ra timing <<<"$timing"

iverilog -g2012 -Wall -o "$work/ctrl.vvp" rtl/filam_ctrl.sv tests/rtl/tb_filam_ctrl.sv
iverilog -g2012 -Wall -I model -o "$work/channel.vvp" rtl/filam_ctrl.sv model/filam_channel.sv \
  tests/rtl/tb_filam_channel.sv
iverilog -g2012 -Wall -o "$work/reset.vvp" rtl/filam_ctrl.sv tests/rtl/tb_filam_reset.sv

# a bench's exit status is non-zero when it fails a check; logic_figures.py tells that from a crash
run() {
  local name=$1 rc=0
  shift
  vvp -n "$work/$name.vvp" "$@" >"$work/$name.log" 2>&1 || rc=$?
  echo "$rc" >"$work/$name.rc"
}
run ctrl +cases=tests/cases/filam_ctrl_sar.txt
run channel +params=model/params_tt.txt +sigmas=tests/cases/model_mismatch.txt "${timing[@]}"
run reset "${timing[@]}"
python3 scripts/logic_figures.py figures "$work"
