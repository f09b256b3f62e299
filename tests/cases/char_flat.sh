#!/bin/sh
# Stands in for ngspice: a well-formed wave.txt with every column at 0 V up to 1 ms, and exit status 0.
columns=$(sed -n 's/^wrdata wave.txt //p' "$2")
{
    echo " time $columns"
    for time in 0 1e-3; do
        printf ' %s' "$time"
        for column in $columns; do printf ' 0'; done
        echo
    done
} > wave.txt
