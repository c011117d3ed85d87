#!/bin/sh
# appends the cpu time of the ngspice run that calls this (shell $ROOT/bench/cpu.sh) to cpu.txt
# in the run's folder; ngspice's shell may put an sh between, so walk up to ngspice itself
pid=$PPID
while [ "$(cat /proc/$pid/comm)" = sh ] || [ "$(cat /proc/$pid/comm)" = dash ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$(cat /proc/$pid/comm)" != ngspice ]; then
    echo "unread: cpu.sh was not called by ngspice" >> cpu.txt
    exit 1
fi
awk -v tck="$(getconf CLK_TCK)" '{printf "ngspice %.2f\n", ($14 + $15) / tck}' /proc/$pid/stat >> cpu.txt
