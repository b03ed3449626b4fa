#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
# FLOW_WORK lets each signoff run keep its own work folder
work=${FLOW_WORK:-$root/build/flow/work}
config=$root/flow/config.mk
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" WORK_HOME="$work" "$@")

# every run starts from the rtl
rm -rf "$work"
mkdir -p "$work"

# yosys's abc writes its scratch files under TMPDIR
TMPDIR=/tmp "${flow[@]}" finish

results=$work/results/sky130hd/alcentro_sequencer/base
reports=$work/reports/sky130hd/alcentro_sequencer/base

# one openroad run a corner, each with its own liberty alone
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$liberty" ] || { echo "run.sh: the flow names no $variable" >&2; exit 1; }
  SLACK_LIBERTY=$liberty SLACK_RESULTS=$results SLACK_SDC=$root/flow/alcentro_sequencer.sdc \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/slack.tcl" > "$reports/slack_$corner.log"
done
