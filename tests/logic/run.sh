#!/usr/bin/env bash
# ==============================================================================
# run.sh                  Trim logic testbenches and d_cosim smoke test
# ==============================================================================
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
out=build/logic/tests
mkdir -p "$out"

failures=0
unknown_outputs=""

# ------------------------------------------------------------------------------
# Icarus testbenches
# ------------------------------------------------------------------------------
for bench in tb_trim tb_majority tb_reset; do
    if ! iverilog -g2012 -s "$bench" -o "$out/$bench.vvp" \
            rtl/kahlin_trim.sv tests/logic/trim_harness.sv "tests/logic/$bench.sv"; then
        echo "$bench: does not build"
        failures=$((failures + 1))
        continue
    fi

    status=0
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || status=$?

    # a bench without its count line has crashed or timed out
    last=$(tail -n 1 "$out/$bench.log")
    if [[ $last =~ ^[0-9]+\ passed,\ ([0-9]+)\ failed$ ]]; then
        failed=${BASH_REMATCH[1]}
    else
        failed=1
    fi
    if [ "$status" -ne 0 ] && [ "$failed" -eq 0 ]; then
        failed=1
    fi
    grep '^FAIL' "$out/$bench.log" || true
    echo "$bench: $last"
    failures=$((failures + failed))
done

line=$(grep -E '^unknown_outputs = [0-9]+$' "$out/tb_reset.log" 2>/dev/null || true)
if [ -n "$line" ]; then
    unknown_outputs=${line#unknown_outputs = }
else
    echo "tb_reset: no unknown_outputs figure"
    failures=$((failures + 1))
fi

# ------------------------------------------------------------------------------
# d_cosim smoke test
# ------------------------------------------------------------------------------
# The deck names the project root as $ROOT, as sign-off decks do.
if iverilog -g2012 -s kahlin_trim_cosim -o build/logic/kahlin_trim_cosim.vvp \
        rtl/kahlin_trim.sv rtl/kahlin_trim_cosim.sv; then
    sed "s|\$ROOT|$root|g" tests/logic/cosim_smoke.sp > "$out/cosim_smoke.sp"
    # ngspice waits forever when ivlng cannot open the .vvp, hence the limit
    (cd "$out" && timeout 120 ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1) || true
    if grep -qx 'cal_done = 1' "$out/cosim_smoke.log" \
            && grep -qx 'trim_code = 15' "$out/cosim_smoke.log"; then
        echo "cosim_smoke: cal_done = 1, trim_code = 15"
    else
        echo "cosim_smoke: cal_done did not rise with trim_code 15 (see $out/cosim_smoke.log)"
        failures=$((failures + 1))
    fi
else
    echo "cosim_smoke: wrapper does not build"
    failures=$((failures + 1))
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
echo "failures = $failures"
if [ -n "$unknown_outputs" ]; then
    echo "unknown_outputs = $unknown_outputs"
fi
[ "$failures" -eq 0 ]
