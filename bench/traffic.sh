#!/bin/sh
set -eu
root=$(pwd)
deck=$root/$1
benchdir=$(dirname "$deck")
cd "$SIGNOFF_DIR"

# deck from the row's .param, vrange and vsettle lines; $4 edits the .param line
run() {
  { echo "* Sulwick $2"; cat "$SIGNOFF_HEADER"; echo ".include $SIGNOFF_NETLIST"
    grep -E '^(\.param|vrange|vsettle)' "$deck" | sed "${4:-}"; echo "$3"; echo ".include $benchdir/$1"; echo ".end"; } > "$2.sp"
  ngspice -b "$2.sp" > "$2.log" 2>&1 || { echo "ngspice failed on $2.sp" >&2; tail -n 20 "$2.log" >&2; exit 1; }
  if grep -qE '^Error|Transient op finished' "$2.log"; then
    echo "$2.log: an ngspice error or a transient operating point" >&2; grep -E '^Error|Transient op' "$2.log" >&2; exit 1
  fi
}

conv_of() {
  value=$(sed -n 's/^conv_mv = //p' "$1")
  [ -n "$value" ] || { echo "$1: no conv_mv" >&2; exit 1; }
  echo "$value"
}

# Two runs, because the chain idling beside the PGA made one 100 ms run five times slower:
# the conversion in the whole chain, then the long record of the PGA alone. A deck with a burst
# (vburst) has its burst's conversion measured in the chain too.
run traffic_conv.inc conversion ""
conv=$(conv_of conversion.log)
grep -E '^(vg_pk_mv|conv_mv) = ' conversion.log
if grep -qE '^\.param .*vburst=' "$deck"; then
  run traffic_conv.inc conversion_burst "" 's/vgpk=[^ ]*/vgpk={vburst}/'
  convb=$(conv_of conversion_burst.log)
  sed -n 's/^vg_pk_mv = /vg_burst_mv = /p; s/^conv_mv = /conv_burst_mv = /p' conversion_burst.log
  run burst_long.inc record ".param conv=${conv}m convb=${convb}m"
  grep -E '^(rec05_mv|rec1_mv|rec2_mv|out_burst_v) = ' record.log
else
  run traffic_long.inc record ".param conv=${conv}m"
  grep -E '^(baseline_mv|baseline_drift_mv|dout_duty) = ' record.log
fi
cd "$root" && python3 -m sulwick.decode
