.subckt cell Y_N A VEE
XQ1 Y_N A E VEE npn13G2 Nx=
.ends cell
