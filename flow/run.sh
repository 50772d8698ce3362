#!/bin/sh
# Arcrest controller flow

set -eu

flow_home=${FLOW_HOME:-/opt/orfs/flow}
root=$(pwd)
work=build/flow
reports=$work/signoff

say() {
  echo "ctrl_flow: $*"
}

fail() {
  echo "ctrl_flow: FAILED: $*" >&2
  exit 1
}

# Show the end of a failed step's log and stop
fail_log() {
  tail -n 30 "$2" >&2 || true
  fail "$1, see $2"
}

[ -f rtl/arcrest_ctrl.sv ] && [ -f flow/config.mk ] || fail "run this from the project root"
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts in $flow_home"
for tool in make yosys openroad klayout awk; do
  command -v $tool > /dev/null || fail "$tool is not on the path"
done

# Start from an empty folder
rm -rf "$work"
mkdir -p "$reports" "$work/state" "$work/runtime"
chmod 700 "$work/runtime"

# Keep the tools' state files under the work folder, whatever HOME is. Yosys's
# ABC can hang on a long TMPDIR.
export XDG_STATE_HOME="$root/$work/state" XDG_RUNTIME_DIR="$root/$work/runtime" TMPDIR=/tmp

orfs() {
  (cd "$work" && exec make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. "$@")
}

# Read a variable of the flow as the configuration sets it
flow_var() {
  value=$(orfs -s "print-$1" 2> /dev/null | sed -n "s/^$1: //p")
  [ -n "$value" ] || fail "the flow does not set $1"
  echo "$value"
}

# Run the stock stages
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  say "stage $stage"
  log=$work/$stage.log
  orfs "$stage" > "$log" 2>&1 || fail_log "stage $stage" "$log"
done

results=$work/$(flow_var RESULTS_DIR)
odb=$results/6_final.odb
gds=$results/6_final.gds
spef=$results/6_final.spef
for file in "$odb" "$gds" "$spef"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# Time each corner with the capacitance spread of the kit's RC rules
slow_libs=$(flow_var SLOW_LIB_FILES)
fast_libs=$(flow_var FAST_LIB_FILES)
for corner in slow fast; do
  say "timing at $corner"
  if [ $corner = slow ]; then
    libs=$slow_libs scale=1.12
  else
    libs=$fast_libs scale=0.88
  fi
  sed "s/^\*C_UNIT 1 PF\$/*C_UNIT $scale PF/" "$spef" > "$reports/$corner.spef"
  grep -q "^\*C_UNIT $scale PF\$" "$reports/$corner.spef" || fail "no capacitance unit to scale in $spef"
  log=$reports/timing_$corner.log
  CTRL_CORNER=$corner CTRL_LIB=$libs CTRL_ODB=$odb CTRL_SPEF=$reports/$corner.spef \
    CTRL_SDC=flow/arcrest_ctrl.sdc CTRL_REPORTS=$reports \
    openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl > "$log" 2>&1 \
    || fail_log "timing at $corner" "$log"
done

# Check routing, antennas, nets and placement on the final layout
say "layout checks"
log=$reports/layout_checks.log
CTRL_ODB=$odb CTRL_REPORTS=$reports \
  openroad -no_init -no_splash -threads 1 -exit flow/layout_checks.tcl > "$log" 2>&1 \
  || fail_log "layout checks" "$log"

# Run the platform's DRC deck on the GDS. Global density is judged on the
# whole chip after its fill, so the deck's density rules are switched off.
say "KLayout DRC"
platform_dir=$(flow_var PLATFORM_DIR)
log=$reports/drc.log
klayout -b -r "$platform_dir/drc/sg13g2_minimal.lydrc" -rd in_gds="$root/$gds" \
  -rd report_file="$root/$reports/drc.lyrdb" -rd densityRules=false > "$log" 2>&1 \
  || fail_log "KLayout DRC" "$log"
[ -s "$reports/drc.lyrdb" ] || fail "KLayout DRC wrote no report"
drc_count=$(sed -n 's/^Number of DRC errors: \([0-9][0-9]*\)$/\1/p' "$log")
drc_items=$(grep -c "<item>" "$reports/drc.lyrdb" || true)
[ -n "$drc_count" ] || fail "no DRC error count in $log"
[ "$drc_count" -eq "$drc_items" ] || fail "DRC log gives $drc_count errors and its report $drc_items"

# Collect the figures. The violation count sums routing DRC, antenna faults,
# unrouted nets and placement faults on the final layout, KLayout DRC faults on
# its GDS, and slew, capacitance and fanout faults at both corners.
awk -v drc="$drc_count" '
  function number(text) {
    if (text !~ /^-?[0-9]+(\.[0-9]+)?$/) { bad = bad " " FILENAME ": " $0 }
    return text + 0
  }
  $1 == "RESULT" && NF == 4 {
    key = $2 " " $3
    if (key in seen) { bad = bad " repeated " key }
    seen[key] = 1
    value[key] = number($4)
  }
  $1 == "CHECK" && NF == 3 {
    if ($2 in seen) { bad = bad " repeated " $2 }
    seen[$2] = 1
    check[$2] = number($3)
  }
  END {
    split("slow fast", corners, " ")
    split("setup hold electrical derate_late derate_early", kinds, " ")
    split("routing_drc antenna unrouted placement", checks, " ")
    for (c = 1; c <= 2; c++) for (k = 1; k <= 5; k++) {
      if (!((corners[c] " " kinds[k]) in value)) { bad = bad " missing " corners[c] " " kinds[k] }
    }
    for (k = 1; k <= 4; k++) if (!(checks[k] in check)) { bad = bad " missing " checks[k] }
    if (bad != "") { print "unreadable:" bad; exit 1 }

    setup = value["slow setup"]; hold = value["slow hold"]
    derate = 1e9; electrical = 0
    for (c = 1; c <= 2; c++) {
      name = corners[c]
      if (value[name " setup"] < setup) setup = value[name " setup"]
      if (value[name " hold"] < hold) hold = value[name " hold"]
      late = (value[name " derate_late"] - 1) * 100
      early = (1 - value[name " derate_early"]) * 100
      if (late < derate) derate = late
      if (early < derate) derate = early
      electrical += value[name " electrical"]
      printf "ctrl_flow: %s corner: setup slack %.3f ns, hold slack %.3f ns, derate late %.2f %%, early %.2f %%, %d electrical faults\n", \
        name, value[name " setup"], value[name " hold"], late, early, value[name " electrical"]
    }
    violations = check["routing_drc"] + check["antenna"] + check["unrouted"] + check["placement"] + drc + electrical
    printf "ctrl_flow: routing DRC %d, antenna %d, unrouted %d, placement %d, KLayout DRC %d, electrical %d\n", \
      check["routing_drc"], check["antenna"], check["unrouted"], check["placement"], drc, electrical
    printf "setup_slack_ns = %.3f\n", setup
    printf "hold_slack_ns = %.3f\n", hold
    printf "violations = %d\n", violations
    printf "derate_pct = %g\n", int(derate * 100 + 0.5) / 100
  }
' "$reports/timing_slow.log" "$reports/timing_fast.log" "$reports/layout_checks.log" > "$reports/figures.txt" \
  || fail "$(cat "$reports/figures.txt")"

# Report size and effort
cells=$(sed -n 's/.*"finish__design__instance__count__stdcell": *\([0-9]*\).*/\1/p' \
  "$work/$(flow_var LOG_DIR)/6_report.json")
core=$(sed -n 's/.*"finish__design__core__area": *\([0-9.]*\).*/\1/p' \
  "$work/$(flow_var LOG_DIR)/6_report.json")
times > "$work/times.txt"
cpu=$(awk 'NR == 2 { sub(/s$/, "", $1); sub(/s$/, "", $2); split($1, user, "m"); split($2, kernel, "m")
  printf "%.0f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$work/times.txt") \
  || fail "CPU time not read"
say "$cells cells without fill, core $core um2, $(($(date +%s) - start)) s wall, $cpu s CPU"
cat "$reports/figures.txt"
