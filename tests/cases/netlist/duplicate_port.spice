.subckt cell A B
+ A VEE
XR1 A B VEE rsil w=1u l=1u
.ends cell
