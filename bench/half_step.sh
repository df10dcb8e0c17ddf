#!/bin/sh
# A decode deck at its own tstep and at half of it, side by side: the decoder's figures, then each
# figure's change when the step is halved.
set -eu
root=$(pwd)
deck=$root/$1
cd "$SIGNOFF_DIR"

grep -qE '^\.param .*tstep=[0-9.]+n' "$deck" || { echo "$deck: no tstep=...n on its .param line" >&2; exit 1; }
for step in full half; do
  mkdir -p $step
  halve=''
  [ $step = half ] && halve='s/tstep=\([0-9.]*n\)/tstep={\1\/2}/'
  { echo "* $(basename "$deck" .sp), $step step"; cat "$SIGNOFF_HEADER"; echo ".include $SIGNOFF_NETLIST"
    sed -e '1d' -e '/^\.end[[:space:]]*$/d' -e "s#^\.include #.include $root/bench/#" -e "$halve" "$deck"; echo ".end"; } > $step/run.sp
  (cd $step && ngspice -b run.sp > run.log 2>&1) || { echo "ngspice failed on $step/run.sp" >&2; tail -n 20 $step/run.log >&2; exit 1; }
  if grep -qE '^Error|Transient op finished' $step/run.log; then
    echo "$step/run.log: an ngspice error or a transient operating point" >&2; exit 1
  fi
  (cd "$root" && SIGNOFF_DIR="$SIGNOFF_DIR/$step" python3 -m sulwick.decode) > $step/figures.txt
done

sed -n 's/^\([a-z_]*\) = \(.*\)$/\1 = \2/p' full/figures.txt
sed -n 's/^\([a-z_]*\) = \(.*\)$/\1_half = \2/p' half/figures.txt
awk -F' = ' 'NR == FNR { if (NF == 2) full[$1] = $2; next }
  NF == 2 && ($1 in full) { printf "%s_change = %.6g\n", $1, $2 - full[$1]; seen++ }
  END { if (!seen) { print "no figure in both runs" > "/dev/stderr"; exit 1 } }' full/figures.txt half/figures.txt
