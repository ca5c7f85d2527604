#!/bin/bash
# one ngspice run at a time
cd "$(dirname "$0")"
for v in ab a; do
for spec in "tt 1.8 27" "slow_hot 1.62 125" "fast_cold 1.98 -40" "ss_cold 1.62 -40"; do
  set -- $spec
  python3 gen.py $1 $2 $3 $v
  for k in loop int noise; do ngspice -b ${k}_$1_$v.cir > log_${k}_$1_$v.txt 2>&1; done
done; done
