# Band search and ring law of the loop bench. Sourced, never run.
# Needs: root, measure, core, max_step, target_ghz and SIGNOFF_* from common.sh, ring_frequency from
# ring_runs.sh and core_frequency from loop_legs.sh.

# BAND
# The sequencer's choice, from the ring with its real loads alone: the band below the target at the mid
# preset whose faster neighbour (one code lower) reaches it, which puts the lock point in the upper half
# of the vctrl window. The period is nearly linear in the band code, so each guess steps by the period
# slope of the last two runs (7.3 ps a code before the second run). Sets band and appends every run to
# ring_law.csv (band,vctrl,ghz).
search_band() {
  local vctrl=$1 runs=0 previous="" neighbour next
  declare -A ghz
  band=12
  while :; do
    if [ -z "${ghz[$band]:-}" ]; then
      ghz[$band]=$(ring_frequency ring_b${band}_v$vctrl "$SIGNOFF_NETLIST" $band "$vctrl")
      echo "$band,$vctrl,${ghz[$band]}" >> "$SIGNOFF_DIR/ring_law.csv"
      runs=$((runs + 1))
      echo "search: band $band at $vctrl V gives ${ghz[$band]} GHz" >&2
    fi
    if awk -v f="${ghz[$band]}" -v t=$target_ghz 'BEGIN { exit !(f > t) }'; then neighbour=$((band + 1)); else neighbour=$((band - 1)); fi
    if [ -n "${ghz[$neighbour]:-}" ]; then
      [ $neighbour -gt $band ] && band=$neighbour
      return 0
    fi
    [ $runs -lt 8 ] || fail "no pair of bands brackets $target_ghz GHz after $runs ring runs"
    "$measure" band-guess --band $band --ghz "${ghz[$band]}" --target-ghz $target_ghz --neighbour $neighbour \
      ${previous:+--previous $previous --previous-ghz "${ghz[$previous]}"} > "$SIGNOFF_DIR/band_guess.figures" ||
      fail "no band guess from band $band"
    next=$(value_of band "$SIGNOFF_DIR/band_guess.figures")
    [ -z "${ghz[$next]:-}" ] || next=$neighbour
    [ "$next" -ge 0 ] && [ "$next" -le 31 ] && [ "$next" != "$band" ] ||
      fail "no band reaches $target_ghz GHz at $vctrl V (band $band gives ${ghz[$band]} GHz)"
    previous=$band
    band=$next
  done
}

# LAW
# The law's shape over the vctrl window comes from the ring with its loads at the window ends and the
# three presets. Its level near the lock point comes from runs of the whole core, since the ring in the
# core runs 0.2 to 0.3% slower than with the ring bench's loads (scale 0.9973 at tt, band 12), which a
# settled injection run would see as about 10 ps of drift a reference cycle. The shape is scaled to the
# core's runs, and within 15 mV of them the core's own points stand. Sets vctrl (the law's lock point) and writes
# search.csv (band,vctrl,ghz,vctrl_held) for write_ring_law.
measure_law() {
  local controls=$1 point jobs=() v_lock v_low v_high f_low f_high attempt
  for point in $controls; do
    grep -q "^$band,$point," "$SIGNOFF_DIR/ring_law.csv" && continue
    ( echo "$band,$point,$(ring_frequency ring_b${band}_v$point "$SIGNOFF_NETLIST" $band "$point")" > "$SIGNOFF_DIR/law_$point.csv" ) &
    jobs+=($!)
  done
  for job in "${jobs[@]}"; do wait "$job" || fail "a ring run of the law failed"; done
  cat "$SIGNOFF_DIR"/law_*.csv >> "$SIGNOFF_DIR/ring_law.csv" 2> /dev/null || true
  awk -F, -v b=$band '$1 == b { print $2, $3 }' "$SIGNOFF_DIR/ring_law.csv" | sort -n > "$SIGNOFF_DIR/shape.txt"
  v_lock=$(awk -v t=$target_ghz 'NR > 1 && (f - t) * ($2 - t) <= 0 && !done { printf "%.5f", v + (t - f) * ($1 - v) / ($2 - f); done = 1 }
    { v = $1; f = $2 }' "$SIGNOFF_DIR/shape.txt")
  [ -n "$v_lock" ] || fail "band $band does not reach $target_ghz GHz inside the vctrl window (ring with loads: $(tr '\n' ' ' < "$SIGNOFF_DIR/shape.txt"))"

  # Core runs 5 mV either side of the lock point, moved out until they bracket the target, and one
  # 10 mV above it, where the injection-locked state lay at ff (5.5 mV above the fallback's)
  : > "$SIGNOFF_DIR/core_points.txt"
  v_low=$(awk -v v="$v_lock" 'BEGIN { printf "%.5f", v - 0.005 }')
  v_high=$(awk -v v="$v_lock" 'BEGIN { printf "%.5f", v + 0.005 }')
  core_point "$(awk -v v="$v_lock" 'BEGIN { printf "%.5f", v + 0.010 }')" & local far_job=$!
  for attempt in 1 2 3; do
    core_point "$v_low" & local low_job=$!
    core_point "$v_high" & local high_job=$!
    wait $low_job || fail "the core run at $v_low V failed"
    wait $high_job || fail "the core run at $v_high V failed"
    f_low=$(awk -v v="$v_low" '$1 == v { print $3 }' "$SIGNOFF_DIR/core_points.txt")
    f_high=$(awk -v v="$v_high" '$1 == v { print $3 }' "$SIGNOFF_DIR/core_points.txt")
    awk -v a="$f_low" -v b="$f_high" -v t=$target_ghz 'BEGIN { exit !((a - t) * (b - t) <= 0) }' && break
    [ $attempt -lt 3 ] || fail "the core runs do not bracket $target_ghz GHz ($v_low V: $f_low GHz, $v_high V: $f_high GHz)"
    read -r v_low v_high < <(awk -v a="$f_low" -v b="$f_high" -v vl="$v_low" -v vh="$v_high" -v t=$target_ghz 'BEGIN {
      if (a > t) printf "%.5f %.5f\n", vl - 0.015, vl; else printf "%.5f %.5f\n", vh, vh + 0.015 }')
  done

  wait $far_job || fail "the core run 10 mV above the lock point failed"

  # Scaled shape and the core's points
  "$measure" law --target-ghz $target_ghz --band $band "$SIGNOFF_DIR/shape.txt" "$SIGNOFF_DIR/core_points.txt" \
    > "$SIGNOFF_DIR/law.figures" || fail "the ring law could not be formed"
  sed -n 's/^point = //p' "$SIGNOFF_DIR/law.figures" > "$SIGNOFF_DIR/search.csv"
  vctrl=$(value_of lock_vctrl_v "$SIGNOFF_DIR/law.figures")
  free_running_ghz=$(value_of lock_ghz "$SIGNOFF_DIR/law.figures")
}

# One core run for the law. Prints nothing; appends 'vctrl vctrl_held ghz' to core_points.txt.
core_point() {
  local v=$1 f held
  f=$(core_frequency "$band" "$v")
  held=$(value_of vctrl_held_v "$SIGNOFF_DIR/search_b${band}_v$v.log")
  echo "$v $held $f" >> "$SIGNOFF_DIR/core_points.txt"
}
