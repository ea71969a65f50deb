#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${LOGIC_WORK:-$(mktemp -d)}
mkdir -p "$work"
do_synth=0
do_cosim=0
for a in "$@"; do
  case $a in
    --synth) do_synth=1 ;;
    --cosim) do_cosim=1 ;;
    *) echo "usage: $0 [--synth] [--cosim]   (LOGIC_WORK keeps the work files, SPICE_HEADER sets the cosim corner)"; exit 2 ;;
  esac
done

benches="tb_freq_counter tb_fll tb_regs tb_ld tb_reset"
failures=0
unknown_bits=-1

for tb in $benches; do
  log="$work/$tb.log"
  if ! iverilog -g2012 -Wall -I "$root/tests/logic" -o "$work/$tb.vvp" \
       "$root/tests/logic/$tb.sv" "$root/tests/logic/div_model.sv" "$root"/rtl/*.sv \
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

if [ $do_cosim -eq 1 ]; then
  cdir="$work/cosim"
  mkdir -p "$cdir"
  # the deck's header names these values. WIN32 and WIN8 are both set, so the window is
  # 16 cycles whichever name the wrapper reads.
  (cd "$root" && iverilog -g2012 -o "$cdir/ctrl.vvp" -DN=32 -DPRESET_BAND=8 -DPRESET_FINE_M=2048 \
     -DPRESET_FINE_R=2048 -DOFFSET=0 -DWIN32=2 -DWIN8=2 -DSETTLE=20 -DTRACK_AT=20 -DINJ_EN=1 -DPW=2 \
     benches/loop_ctrl.sv rtl/*.sv) || { echo "FAIL cosim build"; exit 1; }
  {
    echo "* run cosim_tb"
    if [ -n "${SPICE_HEADER:-}" ]; then echo ".include ${SPICE_HEADER}"; else echo ".param vddl = 1.2"; fi
    echo ".include $root/benches/blocks/cosim_tb.sp"
    echo ".end"
  } > "$cdir/run.sp"
  (cd "$cdir" && ngspice -b run.sp > run.log 2>&1)
  grep -a -o 'logic_count = .*' "$cdir/run.log"
  grep -a -E '^(ngspice_count|ideal_count|window_ns|Transient analysis time)' "$cdir/run.log"
  lc=$(grep -a -o 'logic_count = [0-9]*' "$cdir/run.log" | head -1 | awk '{print $3}')
  nc=$(grep -a -E '^ngspice_count = ' "$cdir/run.log" | head -1 | awk '{print $3}')
  if [ -n "$lc" ] && [ -n "$nc" ]; then
    err=$(awk -v a="$lc" -v b="$nc" 'BEGIN { d = a - b; if (d < 0) d = -d; print d }')
    echo "cosim_count_err = $err"
    [ "$err" != 0 ] && status=1
  else
    echo "FAIL cosim: no count"
    status=1
  fi
fi

[ -z "${LOGIC_WORK:-}" ] && rm -rf "$work"
exit $status
