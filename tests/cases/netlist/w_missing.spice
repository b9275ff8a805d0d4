.subckt cell A VEE
XR1 A VEE VEE rppd l=1u
.ends cell
