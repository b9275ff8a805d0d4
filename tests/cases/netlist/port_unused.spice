.subckt cell A B VREF VEE
XR1 A B VEE rsil w=1u l=1u
.ends cell
