* No transistor at all
.subckt pair x vss
C0 x vss 1.5f
.ends
