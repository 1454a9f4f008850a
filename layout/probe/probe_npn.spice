* Probe: one npn13G2
.subckt probe_npn c b e gnd
xq1 c b e gnd npn13G2 Nx=1
.ends probe_npn
