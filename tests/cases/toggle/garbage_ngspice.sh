#!/bin/sh
# Stands in for an ngspice that exits 0 but prints garbage and writes a garbled waveform
echo "ngspice-45 : Circuit level simulation program"
echo "@@@@ 0x1f 0x3c ~~~~"
printf ' time            v(q)            v(q_n)\n 0.0e+00  3.0e+00  2.72e+00\n 1.0e-12  3.0e+00  ##garbage##\n' > toggle.data
exit 0
