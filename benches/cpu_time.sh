#!/bin/sh
# cpu seconds of the ngspice run that calls this from its shell command, printed as a figure;
# the shell that ngspice starts may or may not stand between them
pid=$$
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
  echo "cpu_time.sh: no ngspice process above this shell" >&2
  exit 1
fi
awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / ticks}' /proc/$pid/stat
