* Stand-in buffers for the headroom bench test
* Every node of the real buffer is held by an ideal source, so each VCE is
* known: the parameters give the pair emitter (e), tail collector (t) and
* tail emitter (s) voltages, and the outputs follow the inputs.
.subckt clatch_buf_1 A A_N Y Y_N VREF VCC VEE
VE e VEE {e1}
VT t VEE {t1}
VS s VEE {s1}
EY Y VEE A VEE 1
EYN Y_N VEE A_N VEE 1
.ends clatch_buf_1
.subckt clatch_buf_2 A A_N Y Y_N VREF VCC VEE
VE e VEE {e2}
VT t VEE {t2}
VS s VEE {s2}
EY Y VEE A VEE 1
EYN Y_N VEE A_N VEE 1
.ends clatch_buf_2
