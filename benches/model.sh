#!/bin/sh
# Behavioural model against transistors: fit from codes 0 and 2^k, compare over every code.
set -eu
root=$(pwd)
. "$root/benches/ngspice_run.sh"
cd "$SIGNOFF_DIR"

# TRANSISTOR RUNS
deck=model.sp
{
  echo "* Tupref model fit, corner $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/design/tupref.sp"
  cat "$root/benches/model_dut.sp"
  python3 "$root/tools/model_fit.py" deck
} > $deck
rm -f sweep_*.txt filter.txt
run_deck model $deck model.log "a transistor run"

# FIT
python3 "$root/tools/model_fit.py" fit . model.log tupref_model.par

# MODEL IN BOTH SIMULATORS
sources="$root/model/tupref_model.sv $root/model/tupref_model_sweep.sv"
iverilog -g2012 -o model_sweep.vvp $sources
vvp -n model_sweep.vvp +vdd="$SIGNOFF_VDD" > model_icarus.txt
verilator --binary --timescale 1ns/1ps --build-jobs 1 --Mdir verilator -o model_sweep \
  --top-module tupref_model_sweep $sources > verilator.log 2>&1 ||
  { echo "model: verilator failed, see $SIGNOFF_DIR/verilator.log" >&2; exit 1; }
./verilator/model_sweep +vdd="$SIGNOFF_VDD" > model_verilator.txt

# COMPARISON
python3 "$root/tools/model_fit.py" compare . model.log model_icarus.txt model_verilator.txt
