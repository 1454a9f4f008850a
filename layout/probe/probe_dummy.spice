* Probe: one npn13G2 drawn beside shorted dummies that the schematic leaves out
.subckt probe_dummy c b e gnd
xq1 c b e gnd npn13G2 Nx=1
.ends probe_dummy
