.subckt cell A B VEE
XQ1 A B VEE VEE npn13G2
+ Nx=1.5
.ends cell
