#!/usr/bin/env bash
# ============================================================================
# run.sh    Build and run the controller and cosim tests
# ============================================================================
set -u
cd "$(dirname "$0")/../.."

build=build/logic
rtl="rtl/hilrow_controller.sv"
host="benches/hilrow_bench_pkg.sv benches/hilrow_bench_driver.sv benches/hilrow_bench_host.sv"
passed=0
failed=0

rm -rf "$build" build/cosim build/hilrow_macro_cosim.so \
  build/march_cosim build/hilrow_march_cosim.so
mkdir -p "$build"

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# figure NAME LOG prints the value of the one line "NAME = value"
figure() {
  local lines
  lines=$(grep -E "^$1 = " "$2")
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
    echo "missing or repeated: $1" >&2
    return 1
  fi
  printf '%s\n' "${lines#*= }"
}

# expect LOG NAME OP VALUE, with OP one of == <= >=
expect() {
  local value
  value=$(figure "$2" "$1") || return 1
  if ! awk -v a="$value" -v b="$4" -v op="$3" 'BEGIN {
      if (a !~ /^-?[0-9.]+$/) exit 1
      exit !((op == "==" && a + 0 == b + 0) || (op == "<=" && a + 0 <= b + 0) ||
             (op == ">=" && a + 0 >= b + 0)) }'; then
    echo "$2 = $value, expected $3 $4" >&2
    return 1
  fi
}

result() {
  if [ "$2" -eq 0 ]; then
    passed=$((passed + 1))
    echo "pass  $1"
  else
    failed=$((failed + 1))
    echo "FAIL  $1"
  fi
}

# top_case TOP NAME PLUSARG [NAME OP VALUE]... runs build/logic/TOP_tb.vvp
top_case() {
  local top=$1 name=$2 plusarg=$3 log="$build/$1_$2.log" status=0
  shift 3
  vvp -n "$build/${top}_tb.vvp" "$plusarg" > "$log" 2>&1 || status=1
  expect "$log" failures == 0 || status=1
  while [ $# -gt 0 ]; do
    expect "$log" "$1" "$2" "$3" || status=1
    shift 3
  done
  result "$top $name" $status
}

# ----------------------------------------------------------------------------
# Controller
# ----------------------------------------------------------------------------

status=0
yosys -q -l "$build/yosys.log" \
  -p "read_slang $rtl; synth -top hilrow_controller; check -assert" > /dev/null 2>&1 || status=1
result "controller synthesis" $status

# ----------------------------------------------------------------------------
# Cosim top in Icarus
# ----------------------------------------------------------------------------
# A dead core floats DOUT, a stuck controller never raises cal_done, and a
# good core first passes at code 4, 9 or 14. The run ends at edge 4c + 85
# for locked code c. DOUT moving 0.1 ns after the sampling edge or 0.1 ns
# before the check is legal. A core that drops one address bit or lets the
# write data through to DOUT must fail. Dropping A1, A2 or A3 keeps the
# checkerboard parity, so the pattern alone passes and only the address pass
# sees it. The write data through to DOUT moves 32 bits at the turn between
# the two passes and 64 more in the address pass.

cosim_sources="$rtl $host benches/hilrow_cosim.sv tests/logic/core_model.sv
               tests/logic/cosim_tb.sv"

status=0
iverilog -g2012 -Wall -Wno-timescale -o "$build/cosim_tb.vvp" $cosim_sources || status=1
result "cosim testbench build" $status

cosim_case() {
  top_case cosim "$@"
}

cosim_case dead   +dead            pattern_errors == 592 calibration_fail == 1 \
                                   locked_code    == 15  run_edges        == 149
cosim_case stuck  +stuck           pattern_errors == 592 calibration_fail == 1 \
                                   lock_cycles    == 150 run_edges        == 150
cosim_case good   +first_pass=4    pattern_errors == 0   calibration_fail == 0 \
                                   lock_cycles    '<=' 80 locked_code == 5 \
                                   run_edges      == 105
cosim_case code10 +first_pass=9    pattern_errors == 0   calibration_fail == 0 \
                                   lock_cycles    == 46  locked_code      == 10 \
                                   run_edges      == 125
cosim_case late   +first_pass=14   pattern_errors == 0   calibration_fail == 0 \
                                   lock_cycles    '<=' 80 locked_code == 15 \
                                   run_edges      == 145
cosim_case early_dout +access_ns=0.1  pattern_errors == 0 calibration_fail == 0
cosim_case late_dout  +access_ns=19.9 pattern_errors == 0 calibration_fail == 0

cosim_case alias_a0 +alias_bit=0   pattern_errors '>=' 1 calibration_fail == 1
cosim_case alias_a1 +alias_bit=1   pattern_errors '>=' 1 calibration_fail == 1 \
                                   errors_before_address_pass == 0
cosim_case alias_a2 +alias_bit=2   pattern_errors '>=' 1 calibration_fail == 0 \
                                   locked_code == 5 errors_before_address_pass == 0
cosim_case alias_a3 +alias_bit=3   pattern_errors '>=' 1 calibration_fail == 0 \
                                   locked_code == 5 errors_before_address_pass == 0
cosim_case dout_on_write +dout_on_write \
                                   pattern_errors == 96  calibration_fail == 0 \
                                   locked_code == 5 errors_before_address_pass == 32

# ----------------------------------------------------------------------------
# March cosim top in Icarus
# ----------------------------------------------------------------------------
# The march starts at edge 4c + 9 for locked code c and ends 161 edges
# later. A dead core fails all 80 reads. An alias of two words or the write
# data through to DOUT must fail, whether calibration sees it or not.

status=0
iverilog -g2012 -Wall -Wno-timescale -P cosim_tb.MARCH=1 -o "$build/march_tb.vvp" \
  $cosim_sources || status=1
result "march testbench build" $status

march_case() {
  top_case march "$@"
}

march_case good   +first_pass=4    march_errors == 0    calibration_fail == 0 \
                                   locked_code  == 5    run_edges        == 190
march_case code10 +first_pass=9    march_errors == 0    calibration_fail == 0 \
                                   lock_cycles  == 46   locked_code      == 10 \
                                   run_edges    == 210
march_case dead   +dead            march_errors == 1280 calibration_fail == 1 \
                                   locked_code  == 15   run_edges        == 234
march_case stuck  +stuck           march_errors == 1280 calibration_fail == 1 \
                                   lock_cycles  == 240  run_edges        == 240
march_case early_dout +access_ns=0.1  march_errors == 0 calibration_fail == 0
march_case late_dout  +access_ns=19.9 march_errors == 0 calibration_fail == 0

march_case alias_a0 +alias_bit=0   march_errors '>=' 1  calibration_fail == 1
march_case alias_a1 +alias_bit=1   march_errors '>=' 1  calibration_fail == 1
march_case alias_a2 +alias_bit=2   march_errors '>=' 1  calibration_fail == 0 \
                                   locked_code  == 5
march_case alias_a3 +alias_bit=3   march_errors '>=' 1  calibration_fail == 0 \
                                   locked_code  == 5
march_case dout_on_write +dout_on_write \
                                   march_errors '>=' 1  calibration_fail == 0

# ----------------------------------------------------------------------------
# March on the core model
# ----------------------------------------------------------------------------
# A slow word that reads 0x0000 fails its two reads of 0xFFFF. A missing
# parameter file must stop make march-model.

cases=tests/cases/march_model

march_model_case() {
  local name=$1 parameters=$2 log="$build/march_model_$1.log" status=0
  shift 2
  vvp -n "$build/march_model_tb.vvp" "+model_parameters=$parameters" "$@" \
    > "$log" 2>&1 || status=1
  echo "$status"
}

status=0
iverilog -g2012 -Wall -Wno-timescale -o "$build/march_model_tb.vvp" \
  $rtl $host model/hilrow_core_model.sv model/hilrow_model_harness.sv \
  benches/march_model_tb.sv || status=1
result "march model build" $status

status=$(march_model_case typical $cases/typical.txt)
expect "$build/march_model_typical.log" march_errors     == 0   || status=1
expect "$build/march_model_typical.log" calibration_fail == 0   || status=1
expect "$build/march_model_typical.log" locked_code      == 1   || status=1
expect "$build/march_model_typical.log" run_edges        == 174 || status=1
result "march model typical" $status

status=$(march_model_case slow_word_8 $cases/slow_cell.txt +slow_word=8)
expect "$build/march_model_slow_word_8.log" march_errors     == 32 || status=1
expect "$build/march_model_slow_word_8.log" calibration_fail == 0  || status=1
result "march model slow word 8" $status

status=0
make -s march-model MODEL_PARAMETERS=$cases/missing.txt > "$build/march_model_missing.log" 2>&1 \
  && status=1
grep -q 'run make model first' "$build/march_model_missing.log" || status=1
result "march model without parameters" $status

# ----------------------------------------------------------------------------
# Shared library and ngspice smoke deck
# ----------------------------------------------------------------------------
# The library is built by the Makefile's own rule, which checks for it.

status=0
make -s cosim > "$build/vlnggen.log" 2>&1 || status=1
result "cosim library" $status

status=0
make -s march-cosim > "$build/march_vlnggen.log" 2>&1 || status=1
result "march cosim library" $status

status=0
log="$build/cosim_smoke.log"
ngspice -b tests/logic/cosim_smoke.sp > "$log" 2>&1 || status=1
if grep -i error "$log" | grep -v '^pattern_errors = ' >&2; then
  status=1
fi
expect "$log" pattern_errors     == 296  || status=1
expect "$log" lock_cycles        == 70   || status=1
expect "$log" calibration_fail   == 1    || status=1
expect "$log" locked_code        == 15   || status=1
expect "$log" bit_order_failures == 0    || status=1
expect "$log" clock_to_output_ns '>=' 0.1 || status=1
expect "$log" clock_to_output_ns '<=' 0.2 || status=1
result "ngspice smoke deck" $status

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
