# Injector bench cut for path mismatch runs, shared by tools/path_mismatch.sh and tools/path_offset.sh.

# Band and vctrl nearest 6.0 GHz among the presets, from the ring bench's tuning rows at the corner
# (runs/crossings.md, reference path runs of 2026-12-22).
# Usage: path_operating_point CORNER; prints "band vctrl", or nothing for an unknown corner
path_operating_point() {
  case $1 in
    tt) echo "13 0.40" ;;
    ss) echo "6 0.30875" ;;
    ff) echo "15 0.34125" ;;
  esac
}

# The injector bench with its cells replaced by NETLIST and its lag sweep cut to LAGS. Each run stops at
# 3.8 ns in place of 5.2 ns, after the last edge measured near 6 GHz (the thirteenth fall of n1, near
# 3.4 ns).
# Usage: path_deck NETLIST LAGS DECK
path_deck() {
  awk -v netlist="$1" -v lags="$2" '
    /^\.include @ROOT@\/spice\// { next }
    /^foreach e / { print "foreach e " lags; next }
    /^\.tran 0\.5p 5\.2n$/ { print ".tran 0.5p 3.8n"; next }
    { print }
    /^\.include @HEADER@/ { print ".include " netlist }' benches/injector.sp > "$3"
  grep -q '^\.tran 0\.5p 3\.8n$' "$3" || { echo "path_deck: benches/injector.sp has no .tran 0.5p 5.2n line to cut" >&2; return 1; }
}
