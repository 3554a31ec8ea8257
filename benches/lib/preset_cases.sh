# The preset's three settling cases, shared by the model bench and the crossings. Sourced, never run.

preset_settle_cases="above below low_high"

# Codes of benches/preset_settle.sp for one case: a change to the mid preset from lock points 65 mV
# above and below it, and from the low to the high preset. Usage: preset_settle_codes NAME
preset_settle_codes() {
  case $1 in
    above) echo "start_code=0 final_code=2 start_offset=0.065" ;;
    below) echo "start_code=0 final_code=2 start_offset=-0.065" ;;
    low_high) echo "start_code=1 final_code=3 start_offset=0" ;;
    *) echo "preset_settle_codes: no case $1" >&2; return 1 ;;
  esac
}
