#!/bin/sh
# Wall and CPU seconds of a run as figures: of process PID, or without it of the ngspice
# run that calls this script with "shell". CPU counts the children the process has waited for.
hz=$(getconf CLK_TCK)

if [ $# -ge 1 ]; then
    pid=$1
else
    # The shell that ngspice starts may sit between it and this script.
    pid=$PPID
    for level in 1 2 3; do
        [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ] && break
        pid=$(sed 's/.*) //' /proc/$pid/stat | cut -d' ' -f2)
    done
    if [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; then
        echo "run_cost: no ngspice run above this script" >&2
        exit 1
    fi
fi
if [ ! -r /proc/$pid/stat ]; then
    echo "run_cost: no process $pid" >&2
    exit 1
fi

# Fields after the command name: utime, stime, cutime, cstime are 12 to 15, starttime is 20.
uptime=$(cut -d' ' -f1 /proc/uptime)
sed 's/.*) //' /proc/$pid/stat | awk -v hz="$hz" -v up="$uptime" '{
    printf "bench_wall_s = %.1f\n", up - $20 / hz
    printf "bench_cpu_s = %.1f\n", ($12 + $13 + $14 + $15) / hz
}'
