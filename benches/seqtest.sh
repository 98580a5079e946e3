#!/bin/sh
set -u

kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
root="$(pwd)"

# COMPILE
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s seqtest -o "$work/seqtest.vvp" \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
    "$root/rtl/sequencer.sv" "$root/model/rational.sv" "$root/model/siklo.sv" "$root/benches/seqtest.sv" \
    > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "seqtest: iverilog failed" >&2
    exit 1
fi

# RUN
cd "$work" || exit 1
vvp -n seqtest.vvp > seqtest.log 2>&1
status=$?
grep -v -E '^(failures|unknown_outputs) = ' seqtest.log | head -n 40 >&2
if [ "$status" -ne 0 ]; then
    echo "seqtest: vvp exited with $status" >&2
    exit 1
fi

# FIGURES
for figure in unknown_outputs failures; do
    line="$(grep -E "^$figure = [0-9]+\$" seqtest.log)"
    if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
        echo "seqtest: the simulation printed no single $figure line" >&2
        exit 1
    fi
    printf '%s\n' "$line"
done
