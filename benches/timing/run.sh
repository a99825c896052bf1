#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 1 ] || [ ! -f "$1" ]; then
    echo "usage: $0 NETLIST [NAME]" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
netlist=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
name=${2:-run}

: "${PDK_ROOT:?PDK_ROOT must be set}"
# nproc honours OMP_NUM_THREADS, so the cores are counted before it is set.
cores=$(nproc)
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

# RUN FOLDER
folder=$root/build/timing/$name-$(date +%Y%m%d-%H%M%S)
mkdir -p "$folder"
cp "$here/switch_rf.sp" "$folder/"
cp "$netlist" "$folder/switch.spice"

# The deck has no .control section, so num_threads is set in the init file.
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
echo "set num_threads=1" >> "$folder/.spiceinit"

# SIMULATION
cd "$folder"
load=$(cut -d " " -f 1-3 /proc/loadavg)
/usr/bin/time -f "%e %U %S" -o time.txt ngspice -b switch_rf.sp > ngspice.log 2>&1 || {
    tail -n 20 ngspice.log >&2
    exit 1
}

# SUMMARY
read -r wall user system < time.txt
grep -E "^(pout|pout40|idd|vpeak) " ngspice.log || true
echo "netlist $netlist"
echo "folder  $folder"
echo "load    $load before the run, $cores cores"
awk -v w="$wall" -v u="$user" -v s="$system" 'BEGIN { printf "wall %.1f s, cpu %.1f s\n", w, u + s }'
