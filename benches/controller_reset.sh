#!/usr/bin/env bash
# ============================================================================
# controller_reset.sh    Reset test on the controller's RTL and gates
# ============================================================================
# Exits non-zero when synthesis, a build or a simulation fails, or a run
# prints no count.
set -u
cd "$(dirname "$0")/.."

run=${SIGNOFF_DIR:-build/controller_reset}
mkdir -p "$run"

stdcell=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
models="$stdcell/verilog/sg13g2_stdcell.v $stdcell/verilog/sg13g2_udp.v"
gates=$run/hilrow_controller_gates.v

fail() {
  echo "controller_reset: $1" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------
# Mapped to the kit's standard cells at the typical corner, with tie cells
# for constant outputs, so that the kit's cell models give its X behaviour.

yosys -q -l "$run/yosys.log" -p "
  read_liberty -lib $liberty
  read_slang rtl/hilrow_controller.sv
  synth -top hilrow_controller -flatten
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  opt_clean -purge
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  check -assert
  write_verilog -noattr $gates" > /dev/null 2>&1 || { tail -n 20 "$run/yosys.log" >&2; fail "synthesis failed"; }
grep -q '^module hilrow_controller' "$gates" || fail "no gate netlist written"

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# Icarus reports each of the cell models' edge-sensitive specify paths with
# ifnone as not supported. The runs have no delays, so those lines are
# dropped from the build's output and every other line fails it. The cell
# models are built without -Wall, which would flag an implicit wire in the
# kit's bus-holder cell.

build() {
  local top=$1 name=$2 warnings=$3
  shift 3
  # shellcheck disable=SC2086
  if ! iverilog -g2012 $warnings -Wno-timescale -s "$top" -o "$run/$name.vvp" "$@" \
       > "$run/$name.build.log" 2>&1; then
    cat "$run/$name.build.log" >&2
    fail "$name does not build"
  fi
}

build controller_parameters parameters -Wall benches/controller_parameters.sv
build controller_reset rtl -Wall rtl/hilrow_controller.sv model/hilrow_core_model.sv \
  benches/controller_reset.sv
# shellcheck disable=SC2086
build controller_reset gates "" $models "$gates" model/hilrow_core_model.sv \
  benches/controller_reset.sv

if grep -v 'sorry: ifnone with an edge-sensitive path is not supported' \
     "$run/gates.build.log" | grep -q .; then
  cat "$run/gates.build.log" >&2
  fail "the gate build printed more than the known specify notes"
fi

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# A first pass at code 5 locks code 6, and a first pass of 16 sweeps every
# code and ends in cal_fail.

total=0

for view in rtl gates; do
  for first_pass in 5 16; do
    name=${view}_first_pass_$first_pass
    parameters="$run/first_pass_$first_pass.parameters"
    log="$run/$name.log"

    if [ ! -f "$parameters" ]; then
      vvp -n "$run/parameters.vvp" +model_parameters="$parameters" +first_pass="$first_pass" \
        > "$run/first_pass_$first_pass.parameters.log" 2>&1 || fail "no model parameters for $name"
    fi

    if ! vvp -n "$run/$view.vvp" +model_parameters="$parameters" +first_pass="$first_pass" \
         > "$log" 2>&1; then
      tail -n 20 "$log" >&2
      fail "$name did not run"
    fi

    count=$(grep -E '^unknown_outputs = [0-9]+$' "$log")
    [ "$(printf '%s\n' "$count" | grep -c .)" -eq 1 ] || { tail -n 20 "$log" >&2; fail "$name gave no count"; }
    count=${count#*= }
    edges=$(grep -E '^edges_checked = [0-9]+$' "$log")
    echo "$name: unknown outputs $count at ${edges#*= } edges"
    total=$((total + count))
  done
done

echo "unknown_outputs = $total"
