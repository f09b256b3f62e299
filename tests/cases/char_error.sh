#!/bin/sh
# Stands in for ngspice: an error line and exit status 1.
echo "Error: no such vector v(q)"
exit 1
