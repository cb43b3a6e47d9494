#!/usr/bin/env bash
# Logic bench and reset test of dsm_digital in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

fail() {
    echo "tb/run.sh: $*" >&2
    exit 1
}

for tool in iverilog vvp python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# Icarus 12 cannot read a line into a string with $fgets, which the testbench does.
version=$(iverilog -V 2>&1 | sed -n 1p)
major=$(echo "$version" | sed -n 's/^Icarus Verilog version \([0-9][0-9]*\)\..*/\1/p')
[ "${major:-0}" -ge 13 ] || fail "Icarus Verilog 13 or later is needed, $(command -v iverilog) is: $version"

# record files, as the generator names them
python3 -m ctdsm.records --list > "$out/records.list" || fail "cannot list the records"
[ -s "$out/records.list" ] || fail "the generator lists no records"
while read -r record; do
    [ -s "$record" ] || fail "missing or empty record: $record"
done < "$out/records.list"

# compile
# The RTL has no delays, so its lack of a time unit is harmless and its warning is turned off.
for bench in dsm_digital_tb dsm_digital_reset_tb; do
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" -s "$bench" rtl/dsm_digital.sv "tb/$bench.sv" \
        > "$out/$bench.compile.log" 2>&1 || { cat "$out/$bench.compile.log" >&2; fail "$bench does not compile"; }
done

# run
vvp -n "$out/dsm_digital_tb.vvp" +records="$out/records.list" > "$out/dsm_digital_tb.log" 2>&1 \
    || { tail -n 20 "$out/dsm_digital_tb.log" >&2; fail "the bench stopped"; }
vvp -n "$out/dsm_digital_reset_tb.vvp" > "$out/dsm_digital_reset_tb.log" 2>&1 \
    || { tail -n 20 "$out/dsm_digital_reset_tb.log" >&2; fail "the reset test stopped"; }

# Each log must end its run with exactly one summary line, or the figure is not printed at all.
summary() {
    local found
    found=$(grep -E "^$1 = [0-9]+$" "$2" || true)
    [ "$(printf '%s' "$found" | grep -c .)" -eq 1 ] || fail "$2 has no single '$1 = N' line"
    echo "$found"
}
errors=$(summary errors "$out/dsm_digital_tb.log")
unknown=$(summary x_outputs "$out/dsm_digital_reset_tb.log")
echo "$errors"
echo "$unknown"
