#!/usr/bin/env bash
# ==============================================================================
#  ctrl_bench.sh    Controller bench and reset test, RTL and gates
# ==============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"
cd "$work"

cells="${PDK_ROOT:?PDK_ROOT must name the kit}/sky130A/libs.ref/sky130_fd_sc_hd"
rtl="$root/rtl/posta_ctrl.sv"
model_tb="$root/benches/logic/posta_ctrl_tb.sv"
reset_tb="$root/benches/logic/posta_ctrl_reset_tb.sv"

# lint
verilator --lint-only -Wall "$rtl" > lint.log 2>&1 || { cat lint.log >&2; exit 1; }

# gate netlist of the typical library
yosys -q -l synth.log -p "read_slang $rtl; synth -top posta_ctrl; \
    dfflibmap -liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
    abc -liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; opt_clean; \
    write_verilog -noattr gates.v" > /dev/null

# Every run must print its figure, so a bench that stops early fails.
gates=("-DFUNCTIONAL" "-DUNIT_DELAY=#1" "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" gates.v)
run() {
    local name=$1 figure=$2; shift 2
    iverilog -g2012 -o "$name.vvp" "$@" > "$name.build.log" 2>&1 || { cat "$name.build.log" >&2; exit 1; }
    vvp -n "$name.vvp" > "$name.log" 2>&1
    grep -E "^$figure = [0-9]+$" "$name.log" | tail -1 | sed 's/.* = //' | grep . \
        || { tail -20 "$name.log" >&2; exit 1; }
}

failures_rtl=$(run model_rtl failures "$rtl" "$model_tb")
failures_gates=$(run model_gates failures "${gates[@]}" "$model_tb")
unknowns_rtl=$(run reset_rtl unknowns "$rtl" "$reset_tb")
unknowns_gates=$(run reset_gates unknowns "${gates[@]}" "$reset_tb")

echo "failures_rtl = $failures_rtl"
echo "failures_gates = $failures_gates"
echo "unknowns_rtl = $unknowns_rtl"
echo "unknowns_gates = $unknowns_gates"
echo "failures = $((failures_rtl + failures_gates))"
echo "unknowns = $((unknowns_rtl + unknowns_gates))"
