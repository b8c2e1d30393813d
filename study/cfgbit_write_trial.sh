#!/usr/bin/env bash
set -euo pipefail

study=$(cd "$(dirname "$0")" && pwd)
top=$(dirname "$study")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run_dir=${RUN_DIR:-$(mktemp -d -t cfgbit_write_trial.XXXXXX)}

fail() { echo "cfgbit_write_trial: $*" >&2; exit 1; }

# RUN FOLDER
command -v ngspice > /dev/null || fail "ngspice not found"
[ -f "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" ] || fail "no .spiceinit under $PDK_ROOT/$PDK"
[ -f "$top/cells/cfgbit.cdl" ] || fail "no cells/cfgbit.cdl"
mkdir -p "$run_dir"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run_dir/"

# The kit's MOS models are subcircuits, so ngspice needs the CDL devices as X instances.
sed 's/^M/XM/' "$top/cells/cfgbit.cdl" > "$run_dir/cfgbit.spice"

supply() {
  case $1 in
    tt) echo 1.20 ;;
    ss|sf|fs) echo 1.08 ;;
    ff) echo 1.32 ;;
    *) fail "unknown corner $1" ;;
  esac
}

number='^-?[0-9]+(\.[0-9]+)?(e[-+][0-9]+)?$'
measures="error_write1 error_write0 disturb delay_q_rise delay_q_fall delay_q_n_rise delay_q_n_fall
          q00 q01 q10 q11 leak00 leak01 leak10 leak11"

# Fails unless each named measure holds a number.
require() {
  local name
  for name; do
    [[ ${!name} =~ $number ]] || fail "$name is ${!name}, see $run_dir/trial.out"
  done
}

# ONE RUN
# Sets a shell variable for each measure and prints one line. A delay reads 'failed' when nothing was written.
trial() {
  local corner=$1 temperature=$2 load=$3 width=$4 vdd name value
  vdd=$(supply "$corner")
  [[ $temperature =~ ^-?[0-9]+$ ]] || fail "temperature $temperature is not a whole number of C"
  [[ $load =~ ^[0-9]+f$ ]] || fail "load $load is not a whole number of fF such as 20f"
  [[ $width =~ ^[0-9]+$ ]] && [ "$width" -gt 40 ] || fail "width $width is not a whole number of ps above the 40 ps edge"
  sed -e "s/^\.lib cornerMOSlv\.lib .*/.lib cornerMOSlv.lib mos_$corner/" \
      -e "s/^\.temp .*/.temp $temperature/" \
      -e "s/^\.param vsupply=.*/.param vsupply=$vdd/" \
      -e "s/^\.param load=.*/.param load=$load/" \
      -e "s/^\.param width=.*/.param width=${width}p/" \
      "$study/cfgbit_write_trial.sp" > "$run_dir/trial.sp"
  (cd "$run_dir" && ngspice -b trial.sp > trial.out 2>&1) || fail "ngspice stopped, see $run_dir/trial.out"
  for name in $measures; do
    value=$(awk -v name="$name" '
      $1 == name && $2 == "=" { print $3; exit }
      $1 == ".meas" && $3 == name && $NF == "failed!" { print "failed"; exit }' "$run_dir/trial.out")
    [[ $value =~ $number || $value == failed ]] || fail "$name is ${value:-missing}, see $run_dir/trial.out"
    printf -v "$name" '%s' "$value"
  done
  require error_write1 error_write0 disturb q00 q01 q10 q11 leak00 leak01 leak10 leak11
  written=$(awk -v a="$error_write1" -v b="$error_write0" 'BEGIN { print (a < 0.1 && b < 0.1) ? "yes" : "no" }')
  printf '%-3s %4s C %4s V %3s %5d ps  error 0->1 %.3f 1->0 %.3f  disturb %.4f  writes %s\n' \
    "$corner" "$temperature" "$vdd" "$load" "$width" "$error_write1" "$error_write0" "$disturb" "$written"
}

# HELD STATES
# Each held Q must sit within 10% of its rail, or its supply current is no leakage figure.
held_states() {
  held=$(awk -v v="$1" -v a="$q00" -v b="$q01" -v c="$q10" -v d="$q11" \
    'BEGIN { print (a < 0.1*v && b > 0.9*v && c < 0.1*v && d > 0.9*v) ? "yes" : "no" }')
  [ "$held" = yes ] || status=1
  leakage=$(awk -v a="$leak00" -v b="$leak01" -v c="$leak10" -v d="$leak11" \
    'BEGIN { printf "%6.2f %6.2f %6.2f %6.2f", -a*1e9, -b*1e9, -c*1e9, -d*1e9 }')
}

# LEAST WRITING PULSE
# Bisection in whole ps from 45 ps, just above the input edge, to 2 ns. Eleven steps close the interval to 1 ps,
# and the held states, disturbance and leakage are read from a last run at the least width found.
least_pulse() {
  local corner=$1 temperature=$2 load=$3 low=45 high=2000 middle step vdd delays
  vdd=$(supply "$corner")
  trial "$corner" "$temperature" "$load" $high
  if [ "$written" != yes ]; then
    summary+=("$(printf '%-3s %4s C %3s  no write at %d ps' "$corner" "$temperature" "$load" $high)")
    status=1
    return
  fi
  require delay_q_rise delay_q_fall delay_q_n_rise delay_q_n_fall
  delays=$(awk -v a="$delay_q_rise" -v b="$delay_q_fall" -v c="$delay_q_n_rise" -v d="$delay_q_n_fall" \
    'BEGIN { printf "%4.0f %4.0f %4.0f %4.0f", a*1e12, b*1e12, c*1e12, d*1e12 }')

  trial "$corner" "$temperature" "$load" $low
  if [ "$written" = yes ]; then
    high=$low
  else
    for step in $(seq 11); do
      middle=$(( (low + high) / 2 ))
      trial "$corner" "$temperature" "$load" $middle
      if [ "$written" = yes ]; then high=$middle; else low=$middle; fi
    done
    trial "$corner" "$temperature" "$load" $high
  fi

  held_states "$vdd"
  awk -v d="$disturb" 'BEGIN { exit !(d < 0.1) }' || status=1
  summary+=("$(printf '%-3s %4s C %3s  %5d  %s  %.4f  %-8s %s' \
    "$corner" "$temperature" "$load" $high "$delays" "$disturb" "$held" "$leakage")")
}

status=0
if [ $# -eq 4 ]; then
  trial "$@"
  held_states "$(supply "$1")"
  echo "held Q at its rail $held, held supply current nA (D, stored) 00 01 10 11: $leakage"
  [ "$written" = yes ] || status=1
  exit $status
fi
[ $# -eq 0 ] || fail "give no arguments, or CORNER TEMPERATURE LOAD WIDTH_PS"

# SWEEP
summary=()
for corner in sf ss tt fs ff; do
  for temperature in -40 125; do
    for load in 2f 20f; do
      least_pulse $corner $temperature $load
    done
  done
done

echo
echo "corner temp load  least WE pulse ps  WE to Q rise, Q fall, Q_N rise, Q_N fall ps  disturbance/VDD  held Q at its rail  held supply current nA (D, stored) 00 01 10 11"
printf '%s\n' "${summary[@]}"
[ $status -eq 0 ] || echo "cfgbit_write_trial: a corner above fails to write, to hold at a rail or to stay undisturbed" >&2
exit $status
