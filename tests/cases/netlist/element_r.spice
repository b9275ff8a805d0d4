.subckt cell A VEE
XR1 A VEE VEE rsil w=1u l=1u
R2 A VEE 1k
.ends cell
