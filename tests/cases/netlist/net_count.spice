.subckt cell A B VEE
XR1 A B VEE rsil w=1u l=1u
XQ1 A B VEE npn13G2 Nx=1
.ends cell
