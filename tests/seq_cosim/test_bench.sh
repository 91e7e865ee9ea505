#!/usr/bin/env bash
# Sequencer cosimulation bench tests
set -u
root=$(pwd)
work=build/tests/seq_cosim
rm -rf "$work" && mkdir -p "$work"
[ -f build/cosim/fouref_seq_cosim.so ] || { echo "FAIL: build/cosim/fouref_seq_cosim.so is missing; run make cosim"; exit 1; }
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
failures=0

# deck CASE ROOT SED: writes $work/CASE.sp with $ROOT written out and the bench edited by SED
deck() {
    sed "s|\$ROOT|$2|g" spice/fouref_seq_cosim.spice > "$work/$1.spice"
    sed -e "s|\.\./spice/fouref_seq_cosim\.spice|$1.spice|" -e "$3" benches/seq_cosim.sp > "$work/$1.sp"
    (cd "$work" && PDK=ihp-sg13g2 ngspice -b "$1.sp" > "$1.log" 2>&1)
}
value() { sed -n "s/^$2 = \([-0-9.e+]*\)$/\1/p" "$work/$1.log" | tail -1; }
verdict() { if [ "$2" = ok ]; then echo "pass: $1"; else echo "FAIL: $1: $2"; failures=$((failures + 1)); fi; }

# time each edge against the clock edge the RTL puts it on (edges 3, 7, 39, 47 and 143 after en)
deck known "$root" ""
result=ok
for pair in t_dis_us:10.5 t_pd_fall_us:14.5 t_por_us:46.5 t_fast_us:54.5 t_ready_us:150.5 order_ok:1; do
    name=${pair%%:*} want=${pair#*:} got=$(value known "${pair%%:*}")
    [ -n "$got" ] && python3 -c "import sys; sys.exit(not abs($got - $want) <= 0.02)" || result="$name = '$got', expected $want"
done
verdict known "$result"

# swap por and fast: order_ok must be 0
deck swapped "$root" "s/^Xseq vdd 0 en clk pd dis por fast ready/Xseq vdd 0 en clk pd dis fast por ready/"
got=$(value swapped order_ok)
[ "$got" = "0.000000e+00" ] && verdict swapped ok || verdict swapped "order_ok = '$got', expected 0"

# point $ROOT at a folder with no library: no figure may be printed
deck no_lib "$root/$work/nowhere" ""
[ -z "$(grep -E '^(t_\w+_us|order_ok) = ' "$work/no_lib.log")" ] && grep -q "failed to load" "$work/no_lib.log" \
    && verdict no_lib ok || verdict no_lib "printed a figure, or no load failure in the log"

# hold the clock at 0: no figure may be printed
deck no_clock "$root" "s/^Vclk clk_s 0 .*/Vclk clk_s 0 0/"
[ -z "$(grep -E '^(t_\w+_us|order_ok) = ' "$work/no_clock.log")" ] && verdict no_clock ok || verdict no_clock "printed a figure"

# sum up
echo "$failures failed"
[ "$failures" = 0 ]
