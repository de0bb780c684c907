#!/usr/bin/env bash
# run.sh: trim_sar (rtl/trim_sar.sv) from RTL to a routed, final design through the stock
# OpenROAD-flow-scripts in $FLOW_HOME, platform sky130hd (sky130_fd_sc_hd), then OpenSTA on the
# final design at the slow and at the fast Liberty corner, one at a time, with the 5% derate.
#
#   flow/run.sh [WORKDIR]      default WORKDIR: $SIGNOFF_DIR (signoff's run folder), else build/flow_work
#
# The flow runs in WORKDIR/orfs (emptied first) on two cores, at nice 10. Prints, for signoff:
#   violations = N          detailed routing DRC violations plus antenna violations (gate pins over
#                           the ratio), from the flow's own last checks
#   setup_slack_ns = X      worst setup-type slack (setup, recovery, clock gating, outputs) over both corners
#   hold_slack_ns = Y       worst hold-type slack (hold, removal, clock gating, outputs) over both corners
# and each part of them. Exits non-zero when the flow or STA fails or a number can't be read; then a
# figure it did not read is not printed. Needs FLOW_HOME and PDK_ROOT (the flow reads the kit's
# Liberty from $PDK_ROOT).
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow_work}}
fail() { echo "flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done

orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
cd "$orfs" || fail "cannot enter $orfs"
flow_make() {
  nice -n 10 make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 "$@"
}

start=$(date +%s)
echo "flow: ORFS from RTL to the final design in $orfs (log: $orfs/flow.log)"
if ! flow_make finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "the OpenROAD flow failed (log: $orfs/flow.log)"
fi
flow_s=$(( $(date +%s) - start ))
echo "flow: the flow took $flow_s s"

results=$orfs/results/sky130hd/trim_sar/base
reports=$orfs/reports/sky130hd/trim_sar/base
logs=$orfs/logs/sky130hd/trim_sar/base
for f in 6_final.odb 6_final.spef 6_final.sdc 6_final.v 6_final.gds; do
  [ -s "$results/$f" ] || fail "the flow left no $f"
done

# Routing DRC: the detailed router's last count ("Number of violations = N" in 5_2_route.log), and
# its report 5_route_drc.rpt (one "violation type:" line a violation), which must agree.
drc_log=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/')
[ -n "$drc_log" ] || fail "no violation count in $logs/5_2_route.log"
[ -f "$reports/5_route_drc.rpt" ] || fail "no $reports/5_route_drc.rpt"
drc_rpt=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
[ "$drc_log" = "$drc_rpt" ] || fail "routing DRC: the log counts $drc_log, 5_route_drc.rpt $drc_rpt"

# Antenna: the flow's last check after detailed routing and its repair (the last "Found N net
# violations" and "Found N pin violations" of 5_2_route.log; its report drt_antennas.log lists them).
ant_net=$(grep -E 'Found [0-9]+ net violations' "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*Found ([0-9]+) net.*/\1/')
ant_pin=$(grep -E 'Found [0-9]+ pin violations' "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*Found ([0-9]+) pin.*/\1/')
[ -n "$ant_net" ] && [ -n "$ant_pin" ] || fail "no antenna counts in $logs/5_2_route.log"
[ -f "$reports/drt_antennas.log" ] || fail "no $reports/drt_antennas.log"

# OpenSTA, one corner a session: the Liberty lists the flow used (config.mk's SLOW_LIB_FILES and
# FAST_LIB_FILES, as the flow's make resolves them).
declare -A setup hold
for corner in slow fast; do
  var=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$(flow_make "print-$var" 2>/dev/null | sed -nE "s/^$var: //p")
  [ -n "$libs" ] || fail "cannot read $var from flow/config.mk"
  for lib in $libs; do [ -f "$lib" ] || fail "no Liberty $lib"; done
  log=$work/sta_$corner.log
  if ! STA_RESULTS=$results STA_CORNER=$corner STA_LIBS=$libs \
      nice -n 10 openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "OpenSTA failed at the $corner corner (log: $log)"
  fi
  grep -qE '^\[ERROR' "$log" && fail "OpenSTA reported an error at the $corner corner (log: $log)"
  num='^-?[0-9]+(\.[0-9]+)?$'
  setup[$corner]=$(sed -nE "s/^sta_result corner $corner setup_ns (.*)$/\1/p" "$log" | tr -d ' ')
  hold[$corner]=$(sed -nE "s/^sta_result corner $corner hold_ns (.*)$/\1/p" "$log" | tr -d ' ')
  [[ ${setup[$corner]} =~ $num ]] || fail "no setup slack at the $corner corner (log: $log)"
  [[ ${hold[$corner]} =~ $num ]] || fail "no hold slack at the $corner corner (log: $log)"
  echo "flow: $corner corner ($(basename $libs)): setup ${setup[$corner]} ns, hold ${hold[$corner]} ns (log: $log)"
done

min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "drc_violations = $drc_log"
echo "antenna_net_violations = $ant_net"
echo "antenna_pin_violations = $ant_pin"
echo "violations = $(( drc_log + ant_pin ))"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "setup_slack_ns = $(min "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(min "${hold[slow]}" "${hold[fast]}")"
echo "flow_wall_s = $(( $(date +%s) - start ))"
