* two-level netlist for the flattener
.subckt leaf a b gnd
x1 a b gnd gnd npn13G2 Nx=1
xr b gnd gnd rppd w=1u l=2u
.ends leaf
.subckt middle vcc gnd out
xleft vcc inner gnd leaf
xright inner out gnd leaf
+ 
.ends middle
