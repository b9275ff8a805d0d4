.subckt cell A VEE
XR1 A vee VEE rsil w=1u l=1u
.ends cell
