* Probe: one cap_cmim
.subckt probe_cmim t b
xc1 t b cap_cmim w=10u l=10u
.ends probe_cmim
