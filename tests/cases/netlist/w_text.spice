.subckt cell A VEE
XR1 A VEE VEE rppd w=wide l=1u
.ends cell
