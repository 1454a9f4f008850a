* Probe: one rppd
.subckt probe_rppd a b gnd
xr1 a b gnd rppd w=2u l=1.59u
.ends probe_rppd
