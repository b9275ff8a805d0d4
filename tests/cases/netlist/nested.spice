.subckt outer A VEE
XR1 A VEE VEE rsil w=1u l=1u
.subckt inner A VEE
.ends inner
.ends outer
