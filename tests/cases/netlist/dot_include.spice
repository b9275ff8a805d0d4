.subckt cell A VEE
XR1 A VEE VEE rsil w=1u l=1u
.include models.lib
.ends cell
