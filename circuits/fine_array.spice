* stub
.subckt fine_array pin vss
c1 pin vss 1p
.ends
