#!/usr/bin/env bash
# Line buffer logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
work=$(cd "$work" && pwd)
figures=
if [ -n "${MODEL_FIGURES:-}" ]; then
    figures=$(realpath -m "$MODEL_FIGURES")
fi
cd "$root"

fail() {
    echo "logic: $*"
    exit 1
}

command -v iverilog >/dev/null || fail "iverilog is not on PATH"
command -v vvp >/dev/null || fail "vvp is not on PATH"

# Measure the corner figures, or take a file named by MODEL_FIGURES
if [ -n "$figures" ]; then
    echo "logic: figures from $figures"
else
    echo "logic: characterising the model blocks"

    # Pass on the progress lines only, since signoff would take a NAME = value line for a figure
    rm -f "$work/model_figures.txt"
    set +e
    PYTHONUNBUFFERED=1 python3 -m lbmeas.model_blocks characterize --dir "$work" 2>&1 \
        | tee "$work/characterize.log" | grep --line-buffered -E '^model_blocks: [^=]*$'
    status=${PIPESTATUS[0]}
    set -e
    if [ "$status" -ne 0 ]; then
        tail -n 20 "$work/characterize.log"
        fail "characterisation failed (exit $status), see $work/characterize.log"
    fi
    figures=$work/model_figures.txt
fi
[ -s "$figures" ] || fail "no figures in $figures"

# List the figures that the model needs, the real parameters left at -1
mapfile -t names < <(sed -n 's/^ *parameter real \([A-Z_][A-Z0-9_]*\) *= *-1\.0.*/\1/p' \
    model/linebuffer.sv)
[ "${#names[@]}" -gt 0 ] || fail "no corner figures found in model/linebuffer.sv"

# Read the figures file, refusing any line that is not NAME = number
declare -A value=()
pair='^[[:space:]]*([A-Z_][A-Z0-9_]*)[[:space:]]*=[[:space:]]*([^[:space:]]+)[[:space:]]*$'
number='^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$'
line_number=0
while IFS= read -r line || [ -n "$line" ]; do
    line_number=$((line_number + 1))
    line=${line%$'\r'}
    case "$line" in
        ''|'#'*) continue ;;
    esac
    if [[ ! "$line" =~ $pair ]]; then
        fail "line $line_number of $figures is not NAME = value: $line"
    fi
    name=${BASH_REMATCH[1]}
    figure=${BASH_REMATCH[2]}
    [[ "$figure" =~ $number ]] || fail "$name in $figures is not a number: $figure"
    [ -z "${value[$name]+set}" ] || fail "$name is given twice in $figures"
    value[$name]=$figure
done < "$figures"

for name in "${names[@]}"; do
    [ -n "${value[$name]+set}" ] || fail "$name is missing from $figures"
done
for name in "${!value[@]}"; do
    [[ " ${names[*]} " == *" $name "* ]] || fail "the model has no figure $name, given in $figures"
done
echo "logic: ${#names[@]} figures read"

# Compile and run one testbench, leaving its log in the run folder
simulate() {
    local top=$1
    local overrides=()
    for name in "${names[@]}"; do
        overrides+=("-P$top.$name=${value[$name]}")
    done

    echo "logic: compiling $top"
    rm -f "$work/$top.vvp"
    if ! iverilog -g2012 -s "$top" "${overrides[@]}" -o "$work/$top.vvp" \
            model/linebuffer.sv rtl/ctrl.sv "tb/$top.sv" > "$work/$top.compile.log" 2>&1; then
        cat "$work/$top.compile.log"
        fail "$top does not compile"
    fi

    echo "logic: running $top"
    local status
    set +e
    (cd "$work" && vvp -n "$top.vvp") 2>&1 | tee "$work/$top.log" \
        | grep --line-buffered -E "^(logic_tb|reset_tb):"
    status=${PIPESTATUS[0]}
    set -e
    if [ "$status" -ne 0 ] || grep -qE "^(FATAL|ERROR)|Error:" "$work/$top.log"; then
        tail -n 20 "$work/$top.log"
        fail "$top stopped with an error (exit $status), see $work/$top.log"
    fi
}

# Run the testbenches and read their summary lines
simulate linebuffer_tb
summary=$(grep -E '^logic_tb: checks=' "$work/linebuffer_tb.log" | tail -n 1 || true)
[[ "$summary" =~ ^logic_tb:\ checks=([0-9]+)\ failures=([0-9]+)$ ]] \
    || fail "linebuffer_tb did not reach its summary line"
checks=${BASH_REMATCH[1]}
failures=${BASH_REMATCH[2]}
[ "$checks" -gt 0 ] || fail "linebuffer_tb made no checks"

simulate reset_tb
summary=$(grep -E '^reset_tb: unknown=' "$work/reset_tb.log" | tail -n 1 || true)
[[ "$summary" =~ ^reset_tb:\ unknown=([0-9]+)$ ]] || fail "reset_tb did not reach its summary line"
unknown=${BASH_REMATCH[1]}

echo "failures = $failures"
echo "reset_unknown_outputs = $unknown"
