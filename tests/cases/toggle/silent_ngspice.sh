#!/bin/sh
# Stands in for an ngspice that exits 0 and writes no waveform
exit 0
