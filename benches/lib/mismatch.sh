# Seeded threshold mismatch for the command benches. Sourced, never run.
# Needs: measure and SIGNOFF_* from common.sh.

# Threshold sigma of one fin at minimum length. The tool divides it by sqrt(nfin * L / 20 nm) per device.
mismatch_sigma_mv=25
mismatch_seeds=$(seq 1 20)

# Copy of the corner's netlist with delvtrand on every device of the named cells.
# Usage: mismatch_netlist SEED CELLS(comma list) OUTPUT
mismatch_netlist() {
  local seed=$1 cells=$2 output=$3
  "$measure" mismatch --seed "$seed" --cells "$cells" --sigma-mv $mismatch_sigma_mv --output "$output" \
    "$SIGNOFF_NETLIST" > "$output.figures" || fail "mismatch draw for seed $seed failed"
}

# Mean, sample sigma, and the seed farthest from the mean, from lines 'SEED VALUE'.
# Prints: count mean sigma worst_seed worst_value
seed_statistics() {
  awk '
    NF != 2 { print "bad row: " $0 > "/dev/stderr"; bad = 1; next }
    { seed[NR] = $1; value[NR] = $2; sum += $2; n++ }
    END {
      if (bad || n < 2) exit 1
      mean = sum / n
      for (i = 1; i <= n; i++) { squares += (value[i] - mean) ^ 2; if ((value[i] - mean) ^ 2 >= far) { far = (value[i] - mean) ^ 2; worst = i } }
      printf "%d %.6f %.6f %s %.6f\n", n, mean, sqrt(squares / (n - 1)), seed[worst], value[worst]
    }' "$1"
}

# Sets cpu_s to the CPU seconds of every finished child of this shell (user plus system). It must be
# called directly, because in a command substitution times would report the subshell's children alone.
children_cpu() {
  times > "$SIGNOFF_DIR/times.txt"
  cpu_s=$(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' \
    "$SIGNOFF_DIR/times.txt")
  [ -n "$cpu_s" ] || fail "no CPU time in $SIGNOFF_DIR/times.txt"
}
