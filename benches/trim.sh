#!/bin/sh
# Production trim of one mismatch sample on the transistors.
set -eu
root=$(pwd)
. "$root/benches/ngspice_run.sh"
cd "$SIGNOFF_DIR"
deck=trim.sp
{
  echo "* Tupref production trim, corner $SIGNOFF_CORNER, seed ${SIGNOFF_SEED:-none}"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/design/tupref.sp"
  sed "s#\\\$ROOT#$root#g" "$root/benches/trim_dut.sp"
  cat "$root/benches/trim_search.cir"
  cat <<'CONTROL'
.control
echo "result untrimmed_mv $untrimmed_mv"
echo "result search_mv $search_mv"
echo "result kept_code $kept_code"
echo "result trimmed_mv $trimmed_mv"
echo "result delta_mv $delta_mv"
.endc
.end
CONTROL
} > $deck
run_deck trim $deck trim.log "a simulation in the search"
python3 "$root/benches/figures.py" trim trim.log
