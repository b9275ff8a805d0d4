.subckt cell A B VEE
XQ1 A B VEE VEE npn13G2 Nx=2 Ny=2
.ends cell
