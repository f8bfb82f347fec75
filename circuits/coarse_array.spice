* stub
.subckt coarse_array pin vss
c1 pin vss 1p
.ends
