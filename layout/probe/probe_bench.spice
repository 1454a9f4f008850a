kit probe: rppd resistance and npn13G2 collector current, extracted
vcc vcc 0 {vdd}

* rppd at 100 uA
irp 0 ra 100u
xrppd ra 0 0 probe_rppd

* npn13G2 at 0.85 V of VBE and 1 V of VCE
vbe b 0 0.85
vce c 0 1.0
xnpn c b 0 0 probe_npn

.control
op
let rppd_ohm = v(ra) / 100u
let npn_ic_ua = -i(vce) * 1e6
print rppd_ohm
print npn_ic_ua
.endc
.end
