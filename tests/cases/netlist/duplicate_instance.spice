.subckt cell A B VEE
XR1 A VEE VEE rsil w=1u l=1u
XR1 B VEE VEE rsil w=1u l=1u
.ends cell
