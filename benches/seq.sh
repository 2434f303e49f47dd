#!/bin/sh
set -eu
root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$out"
cd "$out"
model=$root/model/tupref_model.sv
rtl=$root/rtl/tupref_trim.sv
bench=$root/tb/tupref_trim_tb.sv

# BUILD
if ! iverilog -g2012 -o bench.vvp "$model" "$rtl" "$bench" > icarus_build.log 2>&1; then
  cat icarus_build.log >&2; echo "seq: Icarus build failed" >&2; exit 1
fi
if ! iverilog -g2012 -o reset.vvp "$rtl" "$root/tb/tupref_trim_reset_tb.sv" > reset_build.log 2>&1; then
  cat reset_build.log >&2; echo "seq: Icarus build of the reset test failed" >&2; exit 1
fi
rm -rf verilator
if ! verilator --binary --timescale 1ns/1ps -j 2 --top-module tupref_trim_tb --Mdir verilator \
        "$model" "$rtl" "$bench" > verilator_build.log 2>&1; then
  tail -20 verilator_build.log >&2; echo "seq: Verilator build failed" >&2; exit 1
fi

# CASES
# Each case runs in its own folder, where the model finds its parameter file. A bench that
# fails exits non-zero after its figure, so the status is recorded rather than stopping here.
cases=""
while read -r name parameters vdd reset_at; do
  case $name in ''|'#'*) continue ;; esac
  cases="$cases $name"
  rm -rf "$name"
  mkdir "$name"
  cp "$root/tests/cases/$parameters" "$name/tupref_model.par"
  arguments="+case=$name +vdd=$vdd +reset_at=$reset_at"
  status=0
  (cd "$name" && vvp -n ../bench.vvp $arguments > icarus.log 2>&1) || status=$?
  echo $status > "$name/icarus.status"
  status=0
  (cd "$name" && ../verilator/Vtupref_trim_tb $arguments > verilator.log 2>&1) || status=$?
  echo $status > "$name/verilator.status"
done < "$root/tests/cases/seq_cases.txt"

# RESET TEST
status=0
vvp -n reset.vvp > reset.log 2>&1 || status=$?
echo $status > reset.status

python3 "$root/tools/logic_figures.py" "$out" $cases
