#!/usr/bin/env bash
# Start-up controller through the kit's stock OpenROAD flow, then its route, timing, size and energy
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow=$root/flow
out=${SIGNOFF_DIR:-$root/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
platform=$FLOW_HOME/platforms/ihp-sg13g2
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "flow: $*" >&2
    exit 1
}

# the last "name = number" of a file
value() {
    local found
    found=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
    [[ $found =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $2"
    echo "$found"
}

calc() {
    python3 -c "print('%.4g' % ($1))"
}

# A fresh run folder, since make would keep stale results.
mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results sim sta

# place and route
# The flow's lvs target fails as installed, so the run stops at the merged GDS.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" NUM_CORES=2 finish \
    > flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "the flow failed, see $out/flow.log"; }

results=$out/results/ihp-sg13g2/etaprint_controller/base
logs=$out/logs/ihp-sg13g2/etaprint_controller/base
reports=$out/reports/ihp-sg13g2/etaprint_controller/base
for file in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
    [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# router violations, from its log and its final report
violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"
[[ -f $reports/5_route_drc.rpt ]] || fail "the router wrote no 5_route_drc.rpt"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[[ $listed == "$violations" ]] || fail "the router's log counts $violations violations and its report $listed"

# one start-up of the routed netlist
mkdir -p sim
(
    cd sim
    iverilog -g2012 -o startup.vvp "$flow/startup_tb.v" "$results/6_final.v" \
        "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > compile.log 2>&1
    vvp -n startup.vvp > startup.log
) || fail "the start-up simulation failed, see $out/sim"
errors=$(value errors sim/startup.log)
[[ $errors == 0 ]] || fail "the routed netlist streamed $errors wrong words, see $out/sim/startup.log"
startup_ns=$(value startup_ns sim/startup.log)
vcd_ns=$(value vcd_ns sim/startup.log)

# each corner in a session of its own
mkdir -p sta
for corner in slow fast typ; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typ) lib=sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    ETAPRINT_CORNER=$corner ETAPRINT_LIB=$platform/lib/$lib ETAPRINT_RESULTS=$results \
        ETAPRINT_REPORTS=$out/sta ETAPRINT_SDC=$flow/etaprint_controller.sdc \
        ETAPRINT_VCD=$out/sim/startup.vcd \
        openroad -no_init -no_splash -exit "$flow/corner.tcl" > "sta/$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed, see $out/sta/$corner.log"
    for name in setup_slack_ns hold_slack_ns total_w leakage_w; do
        found=$(value $name "sta/$corner.log")
        printf -v "${corner}_${name}" '%s' "$found"
    done
done
cell_count=$(value cell_count sta/typ.log)
area=$(value area_um2 sta/typ.log)

setup=$(calc "min($slow_setup_slack_ns, $fast_setup_slack_ns)")
hold=$(calc "min($slow_hold_slack_ns, $fast_hold_slack_ns)")

# energy and leakage at typical (1.2 V, 25 C), leakage also at fast (1.32 V, -40 C) and slow (1.08 V, 125 C)
energy=$(calc "$typ_total_w * $vcd_ns * 1e3")
energy_nj=$(calc "$energy / 1e3")
# charge a 20 MHz cycle at 1.2 V, for the stand-in load on VDDI in the whole-circuit benches
charge=$(calc "$energy / 1.2 / ($startup_ns / 50)")
leakage=$(calc "$typ_leakage_w / 1.2 * 1e9")
leakage_fast=$(calc "$fast_leakage_w / 1.32 * 1e9")
leakage_slow=$(calc "$slow_leakage_w / 1.08 * 1e9")

# CPU time of every process the script waited for, from the shell's own accounting
times > times.log
read -r user system < <(tail -n 1 times.log)
[[ "$user $system" =~ ^([0-9]+)m([0-9.]+)s\ ([0-9]+)m([0-9.]+)s$ ]] || fail "cannot read the CPU time"
cpu=$(calc "${BASH_REMATCH[1]} * 60 + ${BASH_REMATCH[2]} + ${BASH_REMATCH[3]} * 60 + ${BASH_REMATCH[4]}")

echo "# slack of the routed design at the slow and fast corners, each alone, with a 5% derate and the flow's own extraction"
echo "# energy from report_power at typical, with the activity of a simulation of the routed netlist from ready to done"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "setup_slack_slow_ns = $slow_setup_slack_ns"
echo "setup_slack_fast_ns = $fast_setup_slack_ns"
echo "hold_slack_slow_ns = $slow_hold_slack_ns"
echo "hold_slack_fast_ns = $fast_hold_slack_ns"
echo "cell_count = $cell_count"
echo "area_um2 = $area"
echo "startup_ns = $startup_ns"
echo "energy_pj = $energy"
echo "energy_nj = $energy_nj"
echo "charge_per_cycle_pc = $charge"
echo "leakage_na = $leakage"
echo "leakage_fast_na = $leakage_fast"
echo "leakage_slow_na = $leakage_slow"
echo "cpu_s = $cpu"
