* Accepted spellings: upper-case cards, continuations, inline comments, suffixes

.SUBCKT forms IN OUT
+ VCC VEE ; ports continue here
XR1 VCC OUT VEE RPPD W=2U L=500n b=1 m=2 $ load
* a comment between a line and its continuation
+ ; nothing but a comment here

XQ1 OUT IN VEE VEE NPN13g2
+
+ nx = 10
XR2 IN VEE VEE rsil w=0.0005m l=1.5e-6
XR3 IN VEE VEE rsil w=0.000001 l=2e-6
.Ends
.end
