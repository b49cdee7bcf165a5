#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_bench.sh   trim search testbench and reset test in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/sar_bench}

fail() { echo "error: $*" >&2; exit 1; }

[ -f "$root/rtl/zinap_trim_sar.sv" ] || fail "run from the project root"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
mkdir -p "$work"

# Print the one value of a result line, or fail.
result() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
    [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single $name in $log"
    echo "$value"
}

# compile and run one testbench
simulate() {
    local top=$1 name=$2
    iverilog -g2012 -Wall -o "$work/$name.vvp" -s "$top" \
        rtl/zinap_trim_sar.sv benches/sar/zinap_trim_model.sv "benches/sar/$top.sv" \
        > "$work/${name}_compile.log" 2>&1 \
        || { cat "$work/${name}_compile.log" >&2; fail "$top does not compile"; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 \
        || { tail -n 20 "$work/$name.log" >&2; fail "$top stopped"; }
    grep -q '\$finish called' "$work/$name.log" || fail "$top did not finish"
    grep -E '^(FAIL|UNKNOWN|case) ' "$work/$name.log" || true
}

simulate zinap_trim_sar_tb search
simulate zinap_trim_sar_reset_tb reset

search_failures=$(result failures "$work/search.log")
reset_failures=$(result reset_failures "$work/reset.log")
reset_unknowns=$(result reset_unknowns "$work/reset.log")
checks=$(( $(result checks "$work/search.log") + $(result reset_checks "$work/reset.log") ))

echo "checks = $checks"
echo "failures = $(( search_failures + reset_failures ))"
echo "reset_unknowns = $reset_unknowns"
