* A user's CML buffer, not one of the library's
* Its pair has three emitters a side; the loads and the tail are the unit's.
.subckt my_buf IN IN_N OUT OUT_N VREF VCC VEE
XR1 VCC OUT_N VEE rppd w=3.1u l=3.3u
XR2 VCC OUT VEE rppd w=3.1u l=3.3u
XQA OUT_N IN E VEE npn13G2 Nx=3
XQB OUT IN_N E VEE npn13G2 Nx=3
XQS E E T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRT S VEE VEE rppd w=3.1u l=3.3u
.ends my_buf
