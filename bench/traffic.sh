#!/bin/sh
set -eu
root=$(pwd)
deck=$root/$1
cd "$SIGNOFF_DIR"

# deck from the row's .param, vrange and vsettle lines
run() {
  { echo "* Sulwick $2"; cat "$SIGNOFF_HEADER"; echo ".include $SIGNOFF_NETLIST"
    grep -E '^(\.param|vrange|vsettle)' "$deck"; echo "$3"; echo ".include $root/bench/$1"; echo ".end"; } > "$2.sp"
  ngspice -b "$2.sp" > "$2.log" 2>&1 || { echo "ngspice failed on $2.sp" >&2; tail -n 20 "$2.log" >&2; exit 1; }
  if grep -qE '^Error|Transient op finished' "$2.log"; then
    echo "$2.log: an ngspice error or a transient operating point" >&2; grep -E '^Error|Transient op' "$2.log" >&2; exit 1
  fi
}

# Two runs, because the chain idling beside the PGA made one 100 ms run five times slower:
# the conversion in the whole chain, then the long record of the PGA alone.
run traffic_conv.inc conversion ""
conv=$(sed -n 's/^conv_mv = //p' conversion.log)
[ -n "$conv" ] || { echo "conversion.log: no conv_mv" >&2; exit 1; }
grep -E '^(vg_pk_mv|conv_mv) = ' conversion.log

run traffic_long.inc record ".param conv=${conv}m"
grep -E '^(baseline_mv|baseline_drift_mv) = ' record.log
cd "$root" && python3 -m sulwick.decode
