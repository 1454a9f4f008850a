* Probe: one rsil
.subckt probe_rsil a b gnd
xr1 a b gnd rsil w=4u l=1.6u
.ends probe_rsil
