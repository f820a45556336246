* two-level netlist for the model's reader
.subckt leaf a b
Xr a b gnd rppd w=0.5u l=9.57u b=0
Xc a mid cap_cmim w=15e-6
+ l=15e-6
.ends
.subckt top in out gnd
Xone in n1 leaf
Xtwo n1 out leaf
Xload out gnd coil l=8.9n
.ends
.subckt coil a b l=1n q=15
L1 a loss {l}
R1 loss b 1
.ends
