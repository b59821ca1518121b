#!/usr/bin/env bash
# ============================================================================
# controller_bench.sh    Build and run the controller bench's cases
# ============================================================================
# Exits non-zero when a simulation can't be built or run, or gives no
# verdict. A failed check only raises the failures figure.
set -u
cd "$(dirname "$0")/.."

run=${SIGNOFF_DIR:-build/controller_bench}
mkdir -p "$run"

sources="rtl/hilrow_controller.sv benches/hilrow_bench_pkg.sv benches/hilrow_bench_driver.sv
         model/hilrow_core_model.sv"

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build() {
  local top=$1
  shift
  if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$run/$top.vvp" "$@" \
       > "$run/$top.build.log" 2>&1; then
    cat "$run/$top.build.log" >&2
    echo "controller_bench: $top does not build" >&2
    exit 1
  fi
}

build controller_parameters benches/controller_parameters.sv
build controller_bench $sources benches/controller_bench.sv
build march_model_tb $sources benches/hilrow_bench_host.sv model/hilrow_model_harness.sv \
  benches/march_model_tb.sv

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# A first pass of 16 means that no code passes. The fault cases are passed
# when the bench's checks catch them.

failures=0

while read -r name plusargs; do
  [ -z "$name" ] && continue
  parameters="$run/$name.parameters"
  log="$run/$name.log"

  # shellcheck disable=SC2086
  if ! vvp -n "$run/controller_parameters.vvp" +model_parameters="$parameters" $plusargs \
       > "$run/$name.parameters.log" 2>&1; then
    cat "$run/$name.parameters.log" >&2
    echo "controller_bench: no model parameters for case $name" >&2
    exit 1
  fi

  # shellcheck disable=SC2086
  if ! vvp -n "$run/controller_bench.vvp" +case="$name" +model_parameters="$parameters" \
       $plusargs > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "controller_bench: case $name did not run" >&2
    exit 1
  fi

  verdict=$(grep -E "^case $name: (pass|fail)" "$log")
  count=$(grep -E '^case_failures = [01]$' "$log")
  if [ "$(printf '%s\n' "$verdict" | grep -c .)" -ne 1 ] ||
     [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
    tail -n 20 "$log" >&2
    echo "controller_bench: case $name gave no verdict" >&2
    exit 1
  fi
  echo "$verdict"
  failures=$((failures + ${count#*= }))
done <<'CASES'
first_pass_0            +first_pass=0
first_pass_5            +first_pass=5
first_pass_14           +first_pass=14
first_pass_15           +first_pass=15
first_pass_none         +first_pass=16
slow_word_0             +first_pass=5 +slow_word=0
slow_word_3             +first_pass=5 +slow_word=3
reset_mid_calibration   +first_pass=5 +reset_mid_calibration
reset_after_lock        +first_pass=5 +reset_after_lock
pass_through            +first_pass=5 +pass_through
drop_address_bit_0      +first_pass=5 +drop_address_bit=0
drop_address_bit_1      +first_pass=5 +drop_address_bit=1
drop_address_bit_2      +first_pass=5 +drop_address_bit=2
drop_address_bit_3      +first_pass=5 +drop_address_bit=3
dout_on_write           +first_pass=5 +dout_on_write
CASES

# ----------------------------------------------------------------------------
# March C- on the model
# ----------------------------------------------------------------------------
# The march driver's own checks judge it, after a lock at code 6.

name=march_c_minus
parameters="$run/$name.parameters"
log="$run/$name.log"
if ! vvp -n "$run/controller_parameters.vvp" +model_parameters="$parameters" +first_pass=5 \
     > "$run/$name.parameters.log" 2>&1 ||
   ! vvp -n "$run/march_model_tb.vvp" +model_parameters="$parameters" > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  echo "controller_bench: case $name did not run" >&2
  exit 1
fi
errors=$(grep -E '^march_errors = [0-9]+$' "$log")
fail_flag=$(grep -E '^calibration_fail = [01]$' "$log")
code=$(grep -E '^locked_code = [0-9]+$' "$log")
if [ "$(printf '%s\n' "$errors" "$fail_flag" "$code" | grep -c .)" -ne 3 ]; then
  tail -n 20 "$log" >&2
  echo "controller_bench: case $name gave no figures" >&2
  exit 1
fi
if [ "${errors#*= }" = 0 ] && [ "${fail_flag#*= }" = 0 ] && [ "${code#*= }" = 6 ]; then
  echo "case $name: pass"
else
  echo "case $name: fail ($errors, $fail_flag, $code)"
  failures=$((failures + 1))
fi

echo "failures = $failures"
