* two levels of subcircuits for the transistor walk
.subckt pair inp inn outp avdd avss vbias
XQ1 outp inp tail avss npn13G2 Nx=2
XQ5 tail vbias avss avss npn13G2 Nx=1
XR1 avdd outp avss rppd w=1u l=2u m=1 b=0
.ends
.subckt top a b
+ y avdd avss vbias
x1 a b mid avdd avss vbias pair
x2 mid b y avdd avss vbias pair
.ends
