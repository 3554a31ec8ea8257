# Sets up what signoff gives a command bench, for runs outside signoff (make targets, sweeps).
# Sourced. Usage: corner_env CORNER FOLDER [CELL ...]
# VDD, TEMP, RES_SCALE, CAP_SCALE and WIRE_SCALE in the environment override the corner's own values.
corner_env() {
  local corner=$1 folder=$2 models vdd temp res cap cell
  shift 2
  : "${PDK_ROOT:?PDK_ROOT is not set}"
  case $corner in
    tt) models=7nm_TT.pm vdd=0.70 temp=25 res=1.0 cap=1.0 ;;
    ss) models=7nm_SS.pm vdd=0.665 temp=105 res=1.2 cap=1.2 ;;
    ff) models=7nm_FF.pm vdd=0.735 temp=-20 res=0.8 cap=0.8 ;;
    *) echo "corner_env: unknown corner '$corner'" >&2; return 2 ;;
  esac
  vdd=${VDD:-$vdd}
  temp=${TEMP:-$temp}
  res=${RES_SCALE:-$res}
  cap=${CAP_SCALE:-$cap}
  mkdir -p "$folder"
  folder=$(cd "$folder" && pwd)
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s\n' \
    "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$folder/.spiceinit"
  {
    echo "* $corner temp=$temp"
    echo ".include $PDK_ROOT/asap7/models/ngspice/$models"
    echo ".option seed=1"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".param res_scale=$res"
    echo ".param cap_scale=$cap"
    echo ".param wire_scale=${WIRE_SCALE:-1.0}"
  } > "$folder/header.spice"
  : > "$folder/cells.spice"
  for cell in "$@"; do
    [ -f "spice/$cell.sp" ] || { echo "corner_env: no spice/$cell.sp" >&2; return 2; }
    cat "spice/$cell.sp" >> "$folder/cells.spice"
  done
  export SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice SIGNOFF_DIR=$folder
  export SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp
  export SIGNOFF_RES_SCALE=$res SIGNOFF_CAP_SCALE=$cap SIGNOFF_WIRE_SCALE=${WIRE_SCALE:-1.0}
  export SPICE_USERINIT_DIR=$folder
}
