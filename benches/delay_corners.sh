#!/usr/bin/env bash
# ==============================================================================
# delay_corners.sh       A-to-X delay of one cell at chosen corners
# ==============================================================================
# delay_corners.sh NETLIST SUBCKT [PROCESS:VDD:TEMP ...]
# The subcircuit's ports are A X VDD VSS. The input edge is a ramp of 0.1 ns
# from 20% to 80%, the load 6 fF, delays at 50%, one ngspice thread per run.
set -euo pipefail
if [ $# -lt 2 ] || [ ! -f "$1" ]; then
    echo "delay_corners: give a netlist file and a subcircuit" >&2
    exit 2
fi
netlist=$(realpath "$1")
subckt=$2
shift 2
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(tt:1.20:25 ss:1.08:125 ff:1.32:-40)
: "${PDK_ROOT:?PDK_ROOT is not set}"

run=$(mktemp -d build/delay_corners.XXXXXX 2>/dev/null || mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
ramp=$(awk 'BEGIN {printf "%.6f", 0.1 / 0.6}')
printf '%-8s %6s %6s %10s %10s\n' process vdd temp rise_ps fall_ps
for corner in "${corners[@]}"; do
    IFS=: read -r process vdd temp extra <<< "$corner"
    number='^-?[0-9]+(\.[0-9]+)?$'
    if [[ ! $process =~ ^(tt|ss|ff|sf|fs)$ || ! $vdd =~ $number || ! $temp =~ $number || -n $extra ]]; then
        echo "delay_corners: cannot read the corner '$corner' as PROCESS:VDD:TEMP" >&2
        exit 2
    fi
    half=$(awk -v v="$vdd" 'BEGIN {printf "%.4f", v / 2}')
    cat > "$run/deck.sp" <<DECK
* delay of $subckt at $process $vdd V $temp C
.lib cornerMOSlv.lib mos_$process
.include $netlist
.temp $temp
.options num_threads=1
vdd vdd 0 $vdd
vss vss 0 0
vin a 0 pwl(0 0 1n 0 {1n + ${ramp}n} $vdd 4n $vdd {4n + ${ramp}n} 0)
xdut a x vdd vss $subckt
cload x 0 6f
.control
tran 1p 8n
meas tran rise trig v(a) val=$half rise=1 targ v(x) val=$half rise=1
meas tran fall trig v(a) val=$half fall=1 targ v(x) val=$half fall=1
echo RESULT \$&rise \$&fall
.endc
.end
DECK
    result=$(cd "$run" && { PDK=ihp-sg13g2 ngspice -b deck.sp 2>&1 || true; } | awk '/^RESULT/ {print $2, $3}')
    read -r rise fall <<< "$result"
    if [ -z "${rise:-}" ] || [ -z "${fall:-}" ]; then
        echo "delay_corners: no delay measured for $subckt at $corner; see $run/deck.sp" >&2
        exit 1
    fi
    awk -v p="$process" -v v="$vdd" -v t="$temp" -v r="$rise" -v f="$fall" 'BEGIN {printf "%-8s %6s %6s %10.1f %10.1f\n", p, v, t, r * 1e12, f * 1e12}'
    unset rise fall
done
rm -rf "$run"
