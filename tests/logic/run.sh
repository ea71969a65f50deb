#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${LOGIC_WORK:-$(mktemp -d)}
mkdir -p "$work"
do_synth=0
for a in "$@"; do
  case $a in
    --synth) do_synth=1 ;;
    *) echo "usage: $0 [--synth]   (LOGIC_WORK keeps the work files)"; exit 2 ;;
  esac
done

benches="tb_freq_counter tb_codes tb_window tb_regs tb_track tb_cal tb_reset"
failures=0
unknown_bits=-1

for tb in $benches; do
  log="$work/$tb.log"
  if ! iverilog -g2012 -Wall -I "$root/tests/logic" -s "$tb" -o "$work/$tb.vvp" \
       "$root/tests/logic/$tb.sv" "$root/tests/logic/div_model.sv" "$root/tests/logic/ring_model.sv" "$root"/rtl/*.sv \
       > "$work/$tb.build.log" 2>&1; then
    cat "$work/$tb.build.log"
    echo "FAIL $tb does not compile"
    failures=$((failures + 1))
    continue
  fi
  vvp -n "$work/$tb.vvp" > "$log" 2>&1
  rc=$?
  grep -E '^(PASS|FAIL|SUMMARY)' "$log"
  nfail=$(grep -c '^FAIL' "$log")
  if [ "$rc" -ne 0 ] || ! grep -q "^SUMMARY $tb " "$log"; then
    [ "$nfail" -eq 0 ] && nfail=1
    echo "FAIL $tb ended abnormally (exit $rc)"
  fi
  failures=$((failures + nfail))
  if [ "$tb" = tb_reset ]; then
    unknown_bits=$(sed -n 's/^reset_unknown_bits = \([0-9]*\)$/\1/p' "$log")
    [ -z "$unknown_bits" ] && unknown_bits=-1
  fi
done

status=0
echo "failures = $failures"
echo "reset_unknown_bits = $unknown_bits"
[ "$failures" -ne 0 ] && status=1
[ "$unknown_bits" != 0 ] && status=1

if [ $do_synth -eq 1 ]; then
  if (cd "$root" && yosys -p "read_slang rtl/*.sv; synth -top chetrack_ctrl; stat" \
        > "$work/synth.log" 2>&1); then
    cells=$(grep -E '^ +[0-9]+ +cells$' "$work/synth.log" | tail -1 | awk '{print $1}')
    echo "cells = $cells"
  else
    tail -20 "$work/synth.log"
    echo "FAIL synthesis"
    status=1
  fi
fi


[ -z "${LOGIC_WORK:-}" ] && rm -rf "$work"
exit $status
