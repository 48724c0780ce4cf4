#!/usr/bin/env bash
set -euo pipefail
reports="${1:?usage: figures.sh REPORTS_DIR}"

for name in 5_route_drc.rpt 6_corner_slack.rpt 6_finish.rpt; do
  [ -f "$reports/$name" ] || { echo "missing report: $reports/$name" >&2; exit 1; }
done

# routing violations, an empty report being a clean route
violations=$(awk '
  /^[ \t]*violation type:/ { entries++ }
  /^[ \t]*bbox = / { boxes++ }
  NF { lines++ }
  END {
    if (lines == 0) print 0
    else if (entries > 0 && boxes == entries) print entries
  }' "$reports/5_route_drc.rpt")
[ -n "$violations" ] || { echo "unreadable report: $reports/5_route_drc.rpt" >&2; exit 1; }

# worst slack over the corners
slacks=$(awk '
  function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?$/ }
  NF == 0 { next }
  NF != 5 || $2 != "setup_slack_ns" || $4 != "hold_slack_ns" || !number($3) || !number($5) { bad = 1; next }
  $1 in seen { bad = 1; next }
  {
    seen[$1] = 1
    if (count == 0 || $3 + 0 < setup + 0) setup = $3
    if (count == 0 || $5 + 0 < hold + 0) hold = $5
    count++
  }
  END { if (!bad && ("slow" in seen) && ("fast" in seen)) print setup, hold }
  ' "$reports/6_corner_slack.rpt")
[ -n "$slacks" ] || { echo "unreadable report: $reports/6_corner_slack.rpt" >&2; exit 1; }
read -r setup hold <<<"$slacks"

# the flow's own worst setup slack must agree to its two printed digits
finish=$(awk '$1 == "worst" && $2 == "slack" && $3 == "max" && NF == 4 { print $4 }' "$reports/6_finish.rpt")
awk -v a="$finish" -v b="$setup" 'BEGIN { d = a - b; exit !(a ~ /^-?[0-9]+\.[0-9]+$/ && d < 0.006 && d > -0.006) }' || {
  echo "worst setup slack $setup ns disagrees with $reports/6_finish.rpt ($finish)" >&2
  exit 1
}

awk '{ printf "%s: setup slack %s ns, hold slack %s ns\n", $1, $3, $5 }' "$reports/6_corner_slack.rpt"
echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
