* the .ends card is missing
.subckt open A VEE
XR1 A VEE VEE rsil w=1u l=1u
