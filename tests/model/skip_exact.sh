#!/usr/bin/env bash
set -u
model=${1:?usage: skip_exact.sh MODEL}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
python3 model/synthetic_fit.py "$work/synthetic.fit" || exit 1

status=0
for run in "ramp 20 up --ramp-ms 4" "ramp 31 down --ramp-ms 4" "cal 20 --at-phase 8 --then disable --track-ms 3" \
           "cal 21 --at-phase 8 --then new:30 --track-ms 3"; do
  "$model" --fit "$work/synthetic.fit" $run > "$work/skip.log" || { echo "FAIL $run: the model stopped"; exit 1; }
  "$model" --fit "$work/synthetic.fit" --noskip $run > "$work/noskip.log" || { echo "FAIL $run --noskip: the model stopped"; exit 1; }
  skipped=$(sed -n 's/^skipped_pct = //p' "$work/skip.log")
  keep='^(cycles_per_cpu_s|cpu_s|skipped_pct) '
  if ! diff <(grep -Ev "$keep" "$work/skip.log") <(grep -Ev "$keep" "$work/noskip.log"); then
    echo "FAIL skip against no skip, $run"
    status=1
  elif awk -v s="$skipped" 'BEGIN { exit !(s > 50) }'; then
    echo "PASS skip against no skip, $run: identical figures and digest with $skipped % of cycles skipped"
  else
    echo "FAIL skip against no skip, $run: only ${skipped:-no} % skipped, so the check shows nothing"
    status=1
  fi
done
exit $status
