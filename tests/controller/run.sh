#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  -  controller bench in Icarus and Verilator, reset test
# ---------------------------------------------------------------------------
set -u

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
VERILATOR=${VERILATOR:-verilator}

# The one "NAME = N" line of a log, N a whole number; anything else fails
figure() {
    local name=$1 log=$2 lines value
    [ -f "$log" ] || return 1
    lines=$(grep -c -E "^$name = " "$log")
    [ "$lines" = 1 ] || return 1
    value=$(grep -E "^$name = " "$log")
    value=${value#"$name = "}
    [[ $value =~ ^[0-9]+$ ]] || return 1
    echo $((10#$value))
}

if [ "${1:-}" = figure ]; then
    [ $# = 3 ] || { echo "run.sh: figure NAME LOG" >&2; exit 2; }
    figure "$2" "$3"
    exit
fi

cd "$(dirname "$0")/../.." || exit 1

# Logs beside signoff's own when it runs the bench
out=${CONTROLLER_OUT:-}
if [ -z "$out" ] && [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$SIGNOFF_DIR/controller
fi
out=${out:-build/controller}
status=0

# Tools and inputs
for tool in "$IVERILOG" "$VVP" "$VERILATOR"; do
    if ! command -v "$tool" > /dev/null; then
        echo "run.sh: $tool not found" >&2
        status=1
    fi
done
corners=""
for corner in typical slow_cold fast_hot; do
    if [ ! -f "tests/cases/model/$corner.txt" ]; then
        echo "run.sh: tests/cases/model/$corner.txt missing" >&2
        status=1
    fi
    corners="$corners +$corner=tests/cases/model/$corner.txt"
done
[ $status = 0 ] || exit 1

rm -rf "$out"
mkdir -p "$out/icarus" "$out/verilator" "$out/reset"
sources="model/sopra_adc_model.sv tests/controller/sopra_ctrl_tb.sv rtl/sopra_ctrl.sv"
arguments="+parameters=tests/cases/model/typical.txt$corners"

# A step that fails is named on stderr with its log
step() {
    local what=$1 log=$2
    shift 2
    if ! "$@" > "$log" 2>&1; then
        echo "run.sh: $what failed, see $log" >&2
        return 1
    fi
}

# Bench in Icarus
icarus=""
if step "Icarus build" "$out/icarus/build.log" \
        "$IVERILOG" -g2012 -I model -o "$out/icarus/bench.vvp" $sources \
   && step "Icarus run" "$out/icarus/run.log" \
        "$VVP" -n "$out/icarus/bench.vvp" $arguments; then
    icarus=$(figure failures "$out/icarus/run.log") \
        || { echo "run.sh: no failures line in $out/icarus/run.log" >&2; icarus=""; }
fi
[ -n "$icarus" ] || status=1

# Bench in Verilator, two jobs
verilator=""
if step "Verilator build" "$out/verilator/build.log" \
        "$VERILATOR" --binary --timing -j 2 -Wno-ZERODLY -Imodel --top-module sopra_ctrl_tb \
        -Mdir "$out/verilator/obj" -o bench $sources \
   && step "Verilator run" "$out/verilator/run.log" \
        "$out/verilator/obj/bench" $arguments; then
    verilator=$(figure failures "$out/verilator/run.log") \
        || { echo "run.sh: no failures line in $out/verilator/run.log" >&2; verilator=""; }
fi
[ -n "$verilator" ] || status=1

# Reset test in Icarus, which starts every variable at X
unknown=""
if step "reset test build" "$out/reset/build.log" \
        "$IVERILOG" -g2012 -I model -o "$out/reset/reset.vvp" \
        model/sopra_adc_model.sv tests/controller/sopra_ctrl_reset_tb.sv rtl/sopra_ctrl.sv \
   && step "reset test run" "$out/reset/run.log" \
        "$VVP" -n "$out/reset/reset.vvp" +parameters=tests/cases/model/typical.txt; then
    unknown=$(figure unknown_outputs "$out/reset/run.log") \
        || { echo "run.sh: no unknown_outputs line in $out/reset/run.log" >&2; unknown=""; }
fi
[ -n "$unknown" ] || status=1

# Failing cases, on stderr
for simulator in icarus verilator; do
    [ -f "$out/$simulator/run.log" ] && grep -A4 '^FAIL' "$out/$simulator/run.log" \
        | sed "s/^/$simulator: /" >&2
done
[ -f "$out/reset/run.log" ] && grep '^UNKNOWN' "$out/reset/run.log" >&2

# Figures; one that could not be measured is left out
[ -n "$icarus" ]    && echo "icarus_failures = $icarus"
[ -n "$verilator" ] && echo "verilator_failures = $verilator"
[ -n "$icarus" ] && [ -n "$verilator" ] && echo "failures = $((icarus + verilator))"
[ -n "$unknown" ]   && echo "unknown_outputs = $unknown"
exit $status
