#!/bin/bash
set -u

cd "$(dirname "$0")/../.."
if [ -n "${SIGNOFF_DIR:-}" ]; then
  out="$SIGNOFF_DIR/seq_build"
else
  out="build/seq"
fi
rm -rf "$out"
mkdir -p "$out" || exit 1

sources="rtl/lw_seq.sv benches/seq/lw_seq_model.sv benches/seq/tb_seq.sv"
status=0

# one figure line, exactly once, from a run that ended normally
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -cE "^$name = [0-9]+\$" "$log")
  if [ "$lines" != 1 ] || [ "$(grep -c " = " "$log")" != 1 ]; then
    echo "$log: expected one line '$name = N', found $lines" >&2
    return 1
  fi
  grep -E "^$name = [0-9]+\$" "$log"
}

# self-checking bench
verilator --binary --timing --no-sched-zero-delay -j 2 -Wall -Wno-DECLFILENAME \
  --top-module tb_seq -Mdir "$out/verilator" -o tb_seq $sources \
  > "$out/verilator.log" 2>&1
if [ $? -ne 0 ] || [ ! -x "$out/verilator/tb_seq" ]; then
  echo "the Verilator bench did not build:" >&2
  grep -E "%(Error|Warning)" "$out/verilator.log" | head -20 >&2
  status=1
else
  "$out/verilator/tb_seq" > "$out/bench.log" 2>&1
  code=$?
  grep -E "^(FAIL|coverage|random|checks|further)" "$out/bench.log"
  if [ $code -ne 0 ]; then
    echo "the Verilator bench stopped with status $code" >&2
    status=1
  elif ! figure failures "$out/bench.log"; then
    status=1
  fi
fi

# reset test
iverilog -g2012 -o "$out/reset.vvp" rtl/lw_seq.sv benches/seq/tb_reset.sv \
  > "$out/iverilog.log" 2>&1
if [ $? -ne 0 ]; then
  echo "the Icarus reset test did not compile:" >&2
  head -20 "$out/iverilog.log" >&2
  status=1
else
  vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1
  code=$?
  grep -E "^(UNKNOWN|looks)" "$out/reset.log"
  if [ $code -ne 0 ]; then
    echo "the Icarus reset test stopped with status $code" >&2
    status=1
  elif ! figure unknowns "$out/reset.log"; then
    status=1
  fi
fi

exit $status
