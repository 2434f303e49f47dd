# Runs one ngspice deck in batch for a command bench and fails on any simulation that did not
# finish, since ngspice can exit 0 after a failed analysis inside .control.
# Usage, after sourcing: run_deck BENCH DECK LOG WHAT
run_deck() {
  if ! ngspice -b "$2" > "$3" 2>&1; then
    echo "$1: ngspice failed, see $SIGNOFF_DIR/$3" >&2
    exit 1
  fi
  if grep -qiE "error|no convergence|singular|timestep too small" "$3"; then
    grep -iE "error|no convergence|singular|timestep too small" "$3" | head -5 >&2
    echo "$1: $4 failed, see $SIGNOFF_DIR/$3" >&2
    exit 1
  fi
}
