#!/usr/bin/env bash
set -u -o pipefail

out=build/logic_reset
rm -rf "$out"
mkdir -p "$out"

fail() {
  echo "logic_reset: $1" >&2
  [ -f "$2" ] && tail -n 30 "$2" >&2
  exit 1
}

iverilog -g2012 -o "$out/sim" -s logic_reset_tb \
  tb/logic_reset_tb.sv rtl/pll_fb_counter.sv rtl/pll_logic.sv > "$out/build.log" 2>&1 \
  || fail "Icarus build failed" "$out/build.log"
vvp -n "$out/sim" > "$out/run.log" 2>&1 \
  || fail "reset test did not finish" "$out/run.log"

grep -v '\$finish called' "$out/run.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$out/run.log" \
  || fail "reset test printed no count" "$out/run.log"

times > "$out/times.log"
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "cpu_s = %.2f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$out/times.log"
