#!/usr/bin/env bash
set -u -o pipefail

out=build/logic_bench
rtl=(rtl/pll_fb_counter.sv rtl/pll_logic.sv)
rm -rf "$out"
mkdir -p "$out"

fail() {
  echo "logic_bench: $1" >&2
  [ -f "$2" ] && tail -n 30 "$2" >&2
  exit 1
}

# LINT AND SYNTHESIS
verilator --lint-only -Wall --top-module pll_logic "${rtl[@]}" > "$out/lint.log" 2>&1 \
  || fail "Verilator lint failed" "$out/lint.log"
yosys -q -l "$out/yosys.log" \
  -p "read_slang ${rtl[*]} --top pll_logic; synth -top pll_logic; check -assert" > /dev/null 2>&1 \
  || fail "Yosys synthesis failed" "$out/yosys.log"

# BENCH
# Every delay of the loop model is positive, so zero-delay scheduling is left out.
verilator --binary --timing --no-sched-zero-delay -j 2 --top-module logic_tb \
  -Mdir "$out/obj" -o logic_tb tb/logic_tb.sv tb/loop_model.sv "${rtl[@]}" > "$out/build.log" 2>&1 \
  || fail "Verilator build failed" "$out/build.log"
"$out/obj/logic_tb" +verilator+quiet > "$out/run.log" 2>&1 \
  || fail "bench did not finish" "$out/run.log"

grep -v '^- ' "$out/run.log"
grep -v '^- ' "$out/run.log" | tail -n 1 | grep -Eq '^failures = [0-9]+$' \
  || fail "bench printed no failure count" "$out/run.log"

times > "$out/times.log"
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "cpu_s = %.2f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$out/times.log"
