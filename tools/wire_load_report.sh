#!/usr/bin/env bash
# Writes doc/wire_load.rst from the runs of tools/wire_load.sh: every row at 1x and 2x wire load with its
# margins, and the block figures that carry the loads.
# Usage: tools/wire_load_report.sh RUN_FOLDER [OUTPUT]
# CI_RUN names the out folder of a whole signoff run (build/signoff/ashvel of a CI clone) whose figures
# stand in for 1x rows that the run folder lacks, and CI_NAME says which run it was.
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: tools/wire_load_report.sh RUN_FOLDER [OUTPUT]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
run=$(cd "$1" && pwd)
out=${2:-$root/doc/wire_load.rst}
cd "$root"
limits=signoff/ashvel.limits.toml
work=$run/report
rm -rf "$work"
mkdir -p "$work"
benches="ring model loop pump buffer"

# Record of one job (NAME.run, or run.txt of a folder written before jobs had their own)
job_record() {
  if [ -f "$run/$1.run" ]; then echo "$run/$1.run"
  elif [ -f "$run/run.txt" ]; then echo "$run/run.txt"
  else echo "wire_load_report: no record of the run $1" >&2; return 1
  fi
}
field() { # NAME KEY
  local file
  file=$(job_record "$1") || exit 2
  sed -n "s/^$2 = //p" "$file"
}

# CPU seconds of one queued job, from the children line of times before and after it
cpu_of() {
  [ -f "$1.times_after" ] || { echo "not recorded"; return; }
  awk 'FNR == 2 { t = 0; for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); t += part[1] * 60 + part[2] } if (NR == FNR) before = t; else after = t }
    END { printf "%.0f", after - before }' "$1.times_before" "$1.times_after"
}

# LIMITS
# name, figure, bound (min or max), limit, unit and stretch flag of every row
awk '
  function flush() { if (name != "") printf "%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n", name, figure, bound, limit, (unit == "" ? "-" : unit), stretch, (corners == "" ? "all" : corners), (temps == "" ? "-" : temps) }
  /^\[\[spec\]\]/ { flush(); name = figure = bound = limit = unit = corners = temps = ""; stretch = 0; next }
  /^\[/ { flush(); name = ""; next }
  name != "" || /^name *=/ {
    if (match($0, /^name *= *"[^"]*"/)) { split($0, q, "\""); name = q[2] }
    else if (match($0, /^figure *= *"/)) { split($0, q, "\""); figure = q[2] }
    else if (match($0, /^(min|max) *= */)) { split($0, q, /[ =]+/); bound = q[1]; limit = q[2] }
    else if (match($0, /^unit *= *"/)) { split($0, q, "\""); unit = q[2] }
    else if (match($0, /^stretch *= *true/)) stretch = 1
    else if (match($0, /^at *= *\{ *temp *= *\[/)) { temps = $0; sub(/^at *= *\{ *temp *= *\[/, "", temps); sub(/\].*/, "", temps); gsub(/ /, "", temps) }
    else if (match($0, /^corners *= *\[/)) { corners = $0; sub(/^corners *= *\[/, "", corners); sub(/\].*/, "", corners); gsub(/[" ]/, "", corners) }
  }
  END { flush() }' "$limits" > "$work/limits.tsv"
[ -s "$work/limits.tsv" ] || { echo "wire_load_report: no rows read from $limits" >&2; exit 2; }

# Figures a bench printed at each corner, as where, figure and value: from its line in the run's log,
# and from each corner's command log where no such line is there.
bench_figures() { # BENCH NAME
  local bench=$1 name=$2 folder where
  awk -v prefix="$bench " '
    index($0, prefix) == 1 && index($0, ": ") > 0 {
      where = substr($0, length(prefix) + 1, index($0, ": ") - length(prefix) - 1)
      gsub(/ *wire_scale=[0-9.]+/, "", where)
      n = split(substr($0, index($0, ": ") + 2), item, ", ")
      for (i = 1; i <= n; i++) if (split(item[i], kv, "=") == 2 && kv[2] ~ /^[-+0-9.eE]+$/) printf "%s\t%s\t%s\n", where, kv[1], kv[2]
    }' "$run/$name.log" 2> /dev/null
  for folder in "$run/$name/spec/$bench"/*/; do
    # Only a corner whose bench printed its last line, its CPU
    grep -q '^bench_cpu_s = ' "$folder/command.log" 2> /dev/null || continue
    where=$(basename "$folder" | sed -E 's/_wire_scale_[0-9.]+//; s/_temp_/ temp=/')
    awk -v where="$where" '$2 == "=" && NF == 3 && $3 ~ /^[-+0-9.eE]+$/ { printf "%s\t%s\t%s\n", where, $1, $3 }' "$folder/command.log"
  done
  return 0
}

# ROWS AT EACH LOAD
# Each bench's values.csv gives row, where, value, unit. The wire scale is dropped from where.
# A bench's run may be followed by a run again of some of its corners in rows_xS_BENCH_SUFFIX, whose
# figures are added.
runs_of() { # SCALE BENCH
  local folder
  for folder in "$run/rows_x$1_$2" "$run/rows_x$1_$2"_*; do
    [ -d "$folder" ] && [ -f "$folder.status" ] && basename "$folder"
  done
  return 0
}
for scale in 1 2; do
  : > "$work/rows_x$scale.tsv"
  for bench in $benches; do
    names=$(runs_of $scale $bench)
    [ -n "$names" ] || echo "wire_load_report: the $bench run at ${scale}x has no status (not run)" >&2
    for name in $names; do
      # A run that was stopped has no values.csv, and only its corners' own logs are read.
      csv=$run/$name/spec/values.csv
      [ -f "$csv" ] || csv=/dev/null
      awk -F, -v bench="$bench" 'NR > 1 {
          where = $2; gsub(/ *wire_scale=[0-9.]+/, "", where); gsub(/_wire_scale_[0-9.]+/, "", where)
          printf "%s\t%s\t%s\t%s\n", $1, where, $3, bench
        }' "$csv" >> "$work/rows_x$scale.tsv"
      # A row that signoff left unmeasured, because another corner failed or the run was stopped, is
      # read from the bench's own line of that corner in the run's log, or from the corner's own log.
      bench_figures "$bench" "$name" > "$work/figures_$name.tsv"
      awk -F'\t' -v bench="$bench" -v have="$work/rows_x$scale.tsv" '
        BEGIN { while ((getline line < have) > 0) { split(line, f, "\t"); seen[f[1] SUBSEP f[2]] = 1 } }
        FILENAME ~ /figures_/ { value[$1 SUBSEP $2] = $3; places[$1] = 1; next }
        $2 ~ ("^" bench "\\.") {
          figure = substr($2, length(bench) + 2)
          for (where in places) {
            split(where, part, " ")
            if ($7 != "all" && index("," $7 ",", "," part[1] ",") == 0) continue
            if ((where SUBSEP figure) in value && !(($1 SUBSEP where) in seen)) {
              printf "%s\t%s\t%s\t%s\n", $1, where, value[where SUBSEP figure], bench
              seen[$1 SUBSEP where] = 1
            }
          }
        }' "$work/figures_$name.tsv" "$work/limits.tsv" >> "$work/rows_x$scale.tsv"
    done
  done
done

# 1X ROWS FROM A WHOLE SIGN-OFF RUN
if [ -n "${CI_RUN:-}" ]; then
  [ -s "$CI_RUN/spec/values.csv" ] || { echo "wire_load_report: no $CI_RUN/spec/values.csv" >&2; exit 2; }
  [ -n "${CI_NAME:-}" ] || { echo "wire_load_report: CI_NAME must say which run CI_RUN is" >&2; exit 2; }
  awk -F, -v have="$work/rows_x1.tsv" '
    BEGIN { while ((getline line < have) > 0) { split(line, f, "\t"); seen[f[1] SUBSEP f[2]] = 1 } }
    FILENAME ~ /limits/ { split($2, source, "."); if (index(" " benches " ", " " source[1] " ") > 0) wanted[$1] = 1; next }
    FNR > 1 && ($1 in wanted) && !(($1 SUBSEP $2) in seen) { printf "%s\t%s\t%s\tci\n", $1, $2, $3 }' \
    benches="$benches" FS='\t' "$work/limits.tsv" FS=, "$CI_RUN/spec/values.csv" > "$work/rows_ci.tsv"
  cat "$work/rows_ci.tsv" >> "$work/rows_x1.tsv"
fi

# WINDOW ROOM
# From each model run's note on where the band picks land against the monitor's thresholds
for scale in 1 2; do
  for corner in tt ss ff; do
    log=$(ls -d "$run/rows_x${scale}_model"*/spec/model/"$corner"*/rows.stderr 2> /dev/null | tail -n 1 || true)
    if [ -z "$log" ]; then
      echo "wire_load_report: no model run at $corner, ${scale}x (not run)" >&2
      : > "$work/window_${corner}_x$scale.txt"
      continue
    fi
    sed -n -E 's/^note: window room: .* ([-0-9.]+) mV above the low threshold and ([-0-9.]+) mV below the high one.*/room_low_mv = \1\nroom_high_mv = \2/p' \
      "$log" > "$work/window_${corner}_x$scale.txt"
    for key in room_low_mv room_high_mv; do
      grep -q "^$key = " "$work/window_${corner}_x$scale.txt" ||
        { echo "wire_load_report: no window room note in $log" >&2; exit 2; }
    done
  done
done

# BLOCK FIGURES
# From the block benches' results (condition block figure value budget state)
for scale in 1 2; do
  results=$run/blocks_x$scale/results.txt
  [ -s "$results" ] || echo "wire_load_report: no $results (not run)" >&2
done

value_at() { # FILE KEY
  sed -n -E "s/^$2 = ([-+0-9.eE]+|nan).*/\1/p" "$1" | tail -n 1
}
block_value() { # SCALE CORNER BLOCK FIGURE
  awk -v c="$2" -v b="$3" -v f="$4" '$1 == c && $2 == b && $3 == f && $4 != "none" { print $4; exit }' "$run/blocks_x$1/results.txt" 2> /dev/null || true
}
model_note_value() { # SCALE CORNER PATTERN: first number after PATTERN in the model run's log
  local log
  log=$(ls -d "$run/rows_x$1_model"*/spec/model/"$2"*/rows.stderr 2> /dev/null | tail -n 1 || true)
  [ -n "$log" ] && sed -n -E "s/.*$3 ([-+0-9.eE]+).*/\1/p" "$log" | head -n 1
}

# Block figures that the model bench measures at its own lock point near 6 GHz
model_value() { # SCALE CORNER KEY
  local log
  log=$(ls -d "$run/rows_x$1_model"*/spec/model/"$2"*/command.log 2> /dev/null | tail -n 1 || true)
  [ -n "$log" ] && grep -q '^bench_cpu_s = ' "$log" && sed -n -E "s/^$3 = ([-+0-9.eE]+).*/\1/p" "$log" | tail -n 1
  return 0
}
model_param() { # SCALE CORNER KEY, in ps
  local file
  file=$(ls -d "$run/rows_x$1_model"*/spec/model/"$2"*/model.params 2> /dev/null | tail -n 1 || true)
  [ -n "$file" ] && awk -v k="$3" '$1 == k && $2 == "=" { printf "%.2f\n", $3 * 1e12 }' "$file" | tail -n 1
  return 0
}

{
  for corner in tt ss ff; do
    for scale in 1 2; do
      printf 'injector\tpulse width at the model lock point (ps)\t%s\t%s\t%s\n' "$corner" "$scale" "$(model_value $scale $corner inj_pulse_ps)"
      printf 'injector\tbeta at the model lock point\t%s\t%s\t%s\n' "$corner" "$scale" "$(model_value $scale $corner injection_beta)"
      printf 'injector\tinj_seen sample after the gate (ps)\t%s\t%s\t%s\n' "$corner" "$scale" "$(model_param $scale $corner inj_seen_delay_s)"
      printf 'ref_delay\tpath mismatch m at the model lock point (ps)\t%s\t%s\t%s\n' "$corner" "$scale" "$(model_value $scale $corner path_mismatch_ps)"
      f=$work/window_${corner}_x$scale.txt
      printf 'monitor\tlowest landing above the low threshold (mV)\t%s\t%s\t%s\n' "$corner" "$scale" "$(value_at "$f" room_low_mv)"
      printf 'monitor\thighest landing below the high threshold (mV)\t%s\t%s\t%s\n' "$corner" "$scale" "$(value_at "$f" room_high_mv)"
      printf 'ring_vco\tband 0 at 0.45 V (GHz)\t%s\t%s\t%s\n' "$corner" "$scale" "$(block_value $scale $corner ring_top ring_top_ghz 2> /dev/null || true)"
      printf 'ring_vco\tfrequency near 6 GHz at the mid preset (GHz)\t%s\t%s\t%s\n' "$corner" "$scale" "$(block_value $scale $corner injector ring_frequency_ghz)"
      printf 'ring_vco\tKvco/f at the lowest bandwidth (per volt)\t%s\t%s\t%s\n' "$corner" "$scale" "$(model_note_value $scale $corner 'bandwidth_low_mhz at vctrl [0-9.]+ V, band [0-9]+, ring at -?[0-9]+ C, trim [0-9]+ set with the ring at -?[0-9]+ C, Kvco/f')"
      printf 'injector\tpulse width (ps)\t%s\t%s\t%s\n' "$corner" "$scale" "$(block_value $scale $corner injector pulse_width_ps)"
      printf 'injector\tbeta\t%s\t%s\t%s\n' "$corner" "$scale" "$(block_value $scale $corner injector beta)"
      printf 'ref_delay\tpath mismatch m (ps)\t%s\t%s\t%s\n' "$corner" "$scale" "$(block_value $scale $corner ref_delay path_mismatch_ps)"
      printf 'tspc23\tfirst cell toggle limit (GHz)\t%s\t%s\t%s\n' "$corner" "$scale" "$(block_value $scale $corner tspc23 cell1_fmax_ghz)"
      printf 'out_buffer\tduty near 7.5 GHz (%%)\t%s\t%s\t%s\n' "$corner" "$scale" "$(block_value $scale $corner out_buffer duty_pct)"
    done
  done
} > "$work/blocks.tsv"
awk -F'\t' '$5 == "" { print "wire_load_report: no figure for " $1 " " $2 " at " $3 ", " $4 "x (not run)" }' "$work/blocks.tsv" >&2
# The toggle limit must stay 1.2 times the ring's top with the loads doubled
for scale in 1 2; do
  for corner in tt ss ff; do
    awk -F'\t' -v c="$corner" -v s="$scale" '$3 == c && $4 == s && $2 ~ /^band 0/ { top = $5 } $3 == c && $4 == s && $2 ~ /toggle/ { cell = $5 }
      END { printf "tspc23\ttoggle limit over 1.2 times band 0 at 0.45 V\t%s\t%s\t%s\n", c, s, (cell == "" || top == "") ? "" : sprintf("%.3f", cell / (1.2 * top)) }' "$work/blocks.tsv"
  done
done >> "$work/blocks.tsv"

# WHAT CARRIES EACH ROW
# The block figures through which the loads reach a row, as a pattern of block and figure
carriers() {
  case $1 in
    ring.*) echo "ring_vco (band 0|frequency near)" ;;
    model.jitter_*) echo "Kvco/f|injector (pulse|beta)|path mismatch" ;;
    model.bandwidth_*|model.phase_margin_deg) echo "Kvco/f" ;;
    model.hop_us) echo "inj_seen|landing|Kvco/f|toggle limit over" ;;
    loop.spur_dbc) echo "path mismatch|injector pulse" ;;
    loop.power_mw) echo "frequency near|injector pulse" ;;
    loop.locked_*|loop.step_error_*) echo "Kvco/f|injector (pulse|beta)" ;;
    pump.static_phase_error_ps) echo "path mismatch" ;;
    buffer.*) echo "duty" ;;
    *) echo "" ;;
  esac
}

# TABLE OF ROWS
# Margin is the distance to the limit in the row's unit, and as a share of the limit's size.
join_rows() {
  awk -F'\t' -v OFS='\t' '
    # Every corner, and temperature end, where a row of a bench run here applies
    FILENAME ~ /limits/ {
      figure[$1] = $2; bound[$1] = $3; limit[$1] = $4; unit[$1] = $5; stretch[$1] = $6
      split($2, source, "."); if (index(" " benches " ", " " source[1] " ") == 0) next
      c = split($7 == "all" ? "tt,ss,ff" : $7, corner, ",")
      t = ($8 == "-") ? 1 : split($8, temp, ",")
      for (i = 1; i <= c; i++) for (j = 1; j <= t; j++) {
        key = $1 SUBSEP corner[i] (($8 == "-") ? "" : " temp=" temp[j])
        if (!(key in known)) { known[key] = 1; order[++n] = key }
      }
      next
    }
    !($1 in bound) { next }
    { split(figure[$1], source, "."); if (index(" " benches " ", " " source[1] " ") == 0) next }
    { key = $1 SUBSEP $2; if (!(key in known)) { known[key] = 1; order[++n] = key } }
    FILENAME ~ /rows_x1/ { one[key] = $3; next }
    { two[key] = $3 }
    END {
      for (i = 1; i <= n; i++) {
        key = order[i]; split(key, part, SUBSEP); row = part[1]
        if (!(row in bound)) continue
        a = (key in one) ? one[key] : "none"; b = (key in two) ? two[key] : "none"
        m1 = (a == "none") ? "none" : ((bound[row] == "max") ? limit[row] - a : a - limit[row])
        m2 = (b == "none") ? "none" : ((bound[row] == "max") ? limit[row] - b : b - limit[row])
        print row, part[2], figure[row], bound[row], limit[row], unit[row], stretch[row], a, b, m1, m2
      }
    }' benches="$benches" "$work/limits.tsv" "$work/rows_x1.tsv" "$work/rows_x2.tsv" | sort -t$'\t' -k1,1 -k2,2
}
join_rows > "$work/joined.tsv"
[ -s "$work/joined.tsv" ] || { echo "wire_load_report: no row joined its limit" >&2; exit 2; }
missing=$(awk -F'\t' '$8 == "none" || $9 == "none" { printf "%s at %s (%s), ", $1, $2, ($8 == "none" ? "1x" : "2x") }' "$work/joined.tsv")
[ -z "$missing" ] || echo "wire_load_report: rows without a figure, listed as not run: ${missing%, }" >&2

# Largest relative move among a row's carrier figures at its corner
moved_by() { # FIGURE WHERE
  local corner=${2%% *} pattern
  pattern=$(carriers "$1")
  [ -n "$pattern" ] || { echo "none of the three blocks' loads reach it"; return; }
  awk -F'\t' -v c="$corner" -v pattern="$pattern" '
    ($1 " " $2) ~ pattern && $3 == c { if ($4 == 1) one[$1 SUBSEP $2] = $5; else two[$1 SUBSEP $2] = $5 }
    END {
      best = -1
      for (k in one) {
        if (!(k in two) || one[k] == "" || two[k] == "" || one[k] == 0) continue
        change = (two[k] - one[k]) / (one[k] < 0 ? -one[k] : one[k]) * 100
        size = change < 0 ? -change : change
        if (size > best) { best = size; split(k, part, SUBSEP); pick = sprintf("%s %s %+.1f%%", part[1], part[2], change) }
      }
      print (best < 0 ? "no block figure at both loads" : pick)
    }' "$work/blocks.tsv"
}

# DOCUMENT
cpu_total=0
{
  echo "Wire load"
  echo "========="
  echo
  echo ".. Written by tools/wire_load_report.sh from the runs of \`make wire-load\` (tools/wire_load.sh)."
  echo "   Edit the generator, not this file."
  echo
  echo "Nothing analog is drawn on ASAP7, so the layout's risk is carried by the wire loads. Every net"
  echo "of the ring, the injector and the first divider cell takes \`\`wire_scale\`\` times its estimated"
  echo "load (1 fF between blocks and 0.15 fF on a local net, each times \`\`cap_scale\`\`). Here that load is"
  echo "doubled, every bench that holds a row is run again at every corner where the row applies, and each"
  echo "margin at 1x is set beside its margin at 2x. The model bench measures its own parameters under the"
  echo "same loads, so the model rows take the doubled loads through the ring's tuning, the injector and"
  echo "the dividers. The logic bench runs the committed parameter files and takes no wire load, so its"
  echo "rows are not in the tables."
  echo
  echo "Runs"
  echo "----"
  echo
  echo "Every figure below is from the schematic, from the runs of \`\`tools/wire_load.sh\`\` in the table."
  echo "Each bench ran as \`\`signoff sim signoff/ashvel.toml BENCH --at wire_scale=S\`\` at the corners of"
  echo "its rows, and the block benches as \`\`WIRE_SCALE=S tools/crossings.sh\`\` at tt, ss and ff. CPU is"
  echo "the user and system time of each run and its children, and the runs shared the machine's cores"
  echo "with each other and with other work."
  echo
  echo ".. list-table::"
  echo "   :header-rows: 1"
  echo
  echo "   * - Run"
  echo "     - Load"
  echo "     - Started (UTC)"
  echo "     - Commit"
  echo "     - ngspice"
  echo "     - Exit status"
  echo "     - CPU (s)"
  echo "     - Wall (s)"
  for bench in $benches blocks; do
    for scale in 1 2; do
      if [ $bench = blocks ]; then names=blocks_x$scale; else names=$(runs_of $scale $bench); fi
      for name in $names; do
      if [ ! -f "$run/$name.status" ]; then
        printf '   * - %s\n     - %sx\n     - not run\n     - \n     - \n     - \n     - \n     - \n' "$bench" "$scale"
        continue
      fi
      read -r status wall < "$run/$name.status"
      cpu=$(cpu_of "$run/$name")
      [ "$cpu" = "not recorded" ] || cpu_total=$((cpu_total + cpu))
      printf '   * - %s\n     - %sx\n     - %s\n     - %s (%s tree)\n     - %s\n     - %s\n     - %s\n     - %s\n' \
        "$( [ $bench = blocks ] && echo blocks || echo "${name#rows_x${scale}_}")" "$scale" "$(field $name date)" "$(field $name commit)" "$(field $name tree)" "$(field $name ngspice)" "$status" "$cpu" "$wall"
      done
    done
  done
  echo
  if [ -s "$work/rows_ci.tsv" ]; then
    echo "The 1x figures of $(cut -f1 "$work/rows_ci.tsv" | sort -u | tr '\n' ' ' | sed 's/ $//; s/ /, /g') at the corners"
    echo "that the run folder lacks are from $CI_NAME."
    echo
  fi
  echo "The block benches exit 2 because they leave out the detector, pump, preset and bias runs, which"
  echo "carry none of the three blocks' loads. A run named with a corner ran that corner again. An exit"
  echo "status 'unread' and CPU 'not recorded' mark a run whose queue runner was stopped while it ran, so"
  echo "only its figures and wall time were kept (\`\`runs/wire_load.md\`\`). The runs with a CPU record"
  echo "took $cpu_total CPU seconds in all."
  echo
  echo "Rows"
  echo "----"
  echo
  echo "Margin is the distance from the figure to the limit in the row's unit, positive when met, and in"
  echo "brackets as a share of the limit's size. Stretch rows are marked (s). The last column names the"
  echo "block figure that moved most at that corner among those that carry the row (next table)."
  echo
  echo ".. list-table::"
  echo "   :header-rows: 1"
  echo
  echo "   * - Row"
  echo "     - Where"
  echo "     - Limit"
  echo "     - 1x"
  echo "     - 2x"
  echo "     - Margin 1x"
  echo "     - Margin 2x"
  echo "     - Change"
  echo "     - Moved most"
  while IFS=$'\t' read -r row where figure bound limit unit stretch a b m1 m2; do
    [ "$unit" != - ] || unit=""
    mark=""; [ "$stretch" = 0 ] || mark=" (s)"
    awk -v row="$row$mark" -v where="$where" -v bound="$bound" -v limit="$limit" -v unit="$unit" -v a="$a" -v b="$b" \
      -v m1="$m1" -v m2="$m2" -v moved="$(moved_by "$figure" "$where")" '
      function share(m) { return (limit == 0) ? "" : sprintf(" (%.0f%%)", m / (limit < 0 ? -limit : limit) * 100) }
      function margin(m) { return (m == "none") ? "not run" : sprintf("%.4g%s", m, share(m)) }
      BEGIN {
        printf "   * - %s\n     - %s\n     - %s %s %s\n     - %s\n     - %s\n", row, where, (bound == "max" ? "at most" : "at least"), limit, unit,
          (a == "none" ? "not run" : a), (b == "none" ? "not run" : b)
        printf "     - %s\n     - %s\n     - %s\n     - %s\n", margin(m1), margin(m2), (m1 == "none" || m2 == "none") ? "" : sprintf("%+.4g", m2 - m1), moved
      }'
  done < "$work/joined.tsv"
  echo
  echo "Rows at 2x below a tenth of their limit's size, or lost"
  echo "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~"
  echo
  awk -F'\t' '$11 == "none" { next }
    $7 == 0 && $5 != 0 && ($11 < 0 || $11 < 0.1 * ($5 < 0 ? -$5 : $5)) {
      printf "- %s at %s: %s at 2x against %s %s (margin %.4g at 1x, %.4g at 2x)\n", $1, $2, $9, ($4 == "max" ? "at most" : "at least"), $5, $10, $11; n++ }
    $7 == 0 && $5 == 0 && $11 < 0 { printf "- %s at %s: %s at 2x, lost\n", $1, $2, $9; n++ }
    $7 == 0 && $3 ~ /locked/ && $9 < 1 { printf "- %s at %s: not locked at 2x\n", $1, $2; n++ }
    END { if (n == 0) print "None." }' "$work/joined.tsv"
  echo
  echo "The lock rows (at least 1) are pass or fail, so their margin is 0 whenever they hold."
  if [ -n "$missing" ]; then
    echo
    echo "Not run: ${missing%, }. These stand in \`\`signoff/pending\`\` (wire_load_report)."
  fi
  echo
  echo "Largest move"
  echo "~~~~~~~~~~~~"
  echo
  awk -F'\t' '$10 != "none" && $11 != "none" && $7 == 0 && $5 != 0 {
      size = ($5 < 0 ? -$5 : $5); loss = ($10 - $11) / size * 100
      if (n == 0 || loss > worst) { worst = loss; pick = sprintf("%s at %s, whose margin fell from %.4g to %.4g, %.1f%% of its limit", $1, $2, $10, $11, loss) }
      n++ }
    END { print "The largest loss of margin at 2x is " pick "." }' "$work/joined.tsv"
  echo
  echo "Block figures"
  echo "-------------"
  echo
  echo "The block benches run at the corners' own temperatures. The Kvco/f is the model's at the point"
  echo "of the lowest bandwidth, and the window room is where the model's band picks land against the"
  echo "monitor's thresholds, from the notes of each model run."
  echo
  echo ".. list-table::"
  echo "   :header-rows: 1"
  echo
  echo "   * - Block"
  echo "     - Figure"
  echo "     - Corner"
  echo "     - 1x"
  echo "     - 2x"
  echo "     - Change"
  awk -F'\t' '
    { key = $1 SUBSEP $2 SUBSEP $3; if ($4 == 1) one[key] = $5; else two[key] = $5; if (!(key in seen)) { seen[key] = 1; order[++n] = key } }
    END {
      for (i = 1; i <= n; i++) {
        split(order[i], part, SUBSEP); a = one[order[i]]; b = two[order[i]]
        change = (a == "" || b == "" || a == 0) ? "" : sprintf("%+.1f%%", (b - a) / (a < 0 ? -a : a) * 100)
        printf "   * - %s\n     - %s\n     - %s\n     - %s\n     - %s\n     - %s\n", part[1], part[2], part[3], (a == "" ? "not run" : a), (b == "" ? "not run" : b), change
      }
    }' "$work/blocks.tsv"
  echo
  echo "The tuning curves at tt with the 2x curves dashed are in plots/tuning.png."
} > "$out"
echo "wire_load_report: wrote $out"
