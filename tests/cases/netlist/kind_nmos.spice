.subckt cell A B VEE
XR1 A B VEE rsil w=1u l=1u
XM1 A B VEE VEE nmos w=1u l=0.13u
.ends cell
