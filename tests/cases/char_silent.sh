#!/bin/sh
# Stands in for ngspice: no wave.txt, yet the exit status is 0.
echo "ngspice-45 done"
