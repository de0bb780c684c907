#!/usr/bin/env bash
# The trim logic's Icarus benches, as signoff's command benches run them (signoff/gwadder.toml,
# benches logic and logic_reset). Run from the project's root; compiles and simulates in
# $SIGNOFF_DIR (or in the folder given as the second argument), never in the source tree.
#   tests/logic.sh bench [DIR]   tests/trim_sar_tb.sv around tests/trim_model.sv, over
#                                tests/cases/logic_cases.txt: prints "failures = N"
#   tests/logic.sh reset [DIR]   tests/trim_sar_reset_tb.sv: prints "unknowns = N"
# Exits non-zero, with no figure printed, when iverilog or vvp is missing, the compile fails, or
# the simulation does not end with its figure (a $fatal: an unreadable case list, or the bench's
# bound of clock cycles reached).
set -uo pipefail
which=${1:-}
dir=${2:-${SIGNOFF_DIR:-}}
root=$(pwd)
[ -f "$root/rtl/trim_sar.sv" ] || { echo "logic.sh: run from the project's root" >&2; exit 1; }
[ -n "$dir" ] || { echo "logic.sh: no run folder (SIGNOFF_DIR unset)" >&2; exit 1; }
case "$which" in
  bench) tb=tests/trim_sar_tb.sv; extra=(tests/trim_model.sv)
         args=("+cases=$root/tests/cases/logic_cases.txt"); figure=failures ;;
  reset) tb=tests/trim_sar_reset_tb.sv; extra=(); args=(); figure=unknowns ;;
  *) echo "usage: tests/logic.sh bench|reset [DIR]" >&2; exit 1 ;;
esac
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "logic.sh: $tool is missing" >&2; exit 1; }
done
mkdir -p "$dir" || exit 1
vvp_file="$dir/$which.vvp"
log="$dir/$which.sim.log"
rm -f "$vvp_file" "$log"
if ! iverilog -g2012 -Wall -Wno-timescale -o "$vvp_file" rtl/trim_sar.sv "${extra[@]}" "$tb" \
     > "$dir/$which.compile.log" 2>&1; then
  echo "logic.sh: compile failed:" >&2
  cat "$dir/$which.compile.log" >&2
  exit 1
fi
# The bench's output goes to its log; its figures are printed only if the run ended with one.
vvp -n "$vvp_file" "${args[@]}" > "$log" 2>&1
rc=$?
if [ $rc -ne 0 ] || ! tail -n 3 "$log" | grep -qE "^$figure = [0-9]+\$"; then
  echo "logic.sh: the $which simulation did not finish (vvp exit $rc):" >&2
  tail -n 20 "$log" >&2
  exit 1
fi
# Everything but vvp's own $finish line: the failing cases by name, then the figures.
grep -v '\$finish called' "$log"
