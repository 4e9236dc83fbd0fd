#!/bin/sh
# ngspice CPU line for a deck's .control block

# Find the ngspice process that runs this script
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ]; then
        break
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat 2>/dev/null || echo 1)
done
if [ "$pid" -le 1 ]; then
    echo "ngspice_cpu: no ngspice process above this shell" >&2
    exit 1
fi

# Print its user and system time, from clock ticks
awk -v tick="$(getconf CLK_TCK)" '{ printf "\nngspice_cpu_s = %.2f\n", ($14 + $15) / tick }' /proc/$pid/stat
