#!/bin/sh
# CPU seconds of the calling ngspice, printed as a figure; ngspice's shell
# command runs us under sh -c, so ngspice is our grandparent.
sim=$(ps -o ppid= -p "$PPID" | tr -d ' ')
tick=$(getconf CLK_TCK)
awk -v tick="$tick" '{ sub(/^.*\) /, ""); printf "cpu_s = %.2f\n", ($12 + $13) / tick }' "/proc/$sim/stat"
