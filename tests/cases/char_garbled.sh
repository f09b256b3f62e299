#!/bin/sh
# Stands in for ngspice: wave.txt breaks off in its second row, yet the exit status is 0.
columns=$(sed -n 's/^wrdata wave.txt //p' "$2")
{
    echo " time $columns"
    printf ' 0'
    for column in $columns; do printf ' 0'; done
    echo
    echo ' 1.0e-10 1.2'
} > wave.txt
