LO balun drive at 5.51 GHz

* supply, and the bias block fed 100 uA from vcc
vcc vcc 0 {vdd}
iiref vcc iref dc 100u
riref vcc iref 10meg
xbias vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* 0 dBm from 50 ohm, coupled through 10 nF
vs sig 0 dc 0 sin(0 0.6325 5.51g) ac 1
rs sig src 50
cs src lo_in 10n

xdut vcc 0 lo_in lo_p lo_n vb_lo vbn lo_balun

* next stage, the Gilbert core's quad with the IF balun and the DAC at rest, into the output balun and match
xif vcc 0 if_in if_p if_n vb_if vbp if_balun
xdac vcc 0 if_p if_n vb_dac 0 0 0 0 0 0 0 trim_dac
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbp gilbert_core
xob vcc 0 mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out 0 rf_match
rload rf_out 0 50

.control
* operating point
op
let lo_p_dc = v(lo_p)
let lo_n_dc = v(lo_n)
let lo_drop = v(vcc) - (v(lo_p)+v(lo_n))/2
let tail_v = v(xdut.tail)
print lo_p_dc lo_n_dc lo_drop tail_v
* small-signal match
ac lin 1 5.51g 5.51g
let s11_ss_db = db(2*v(src)/v(sig) - 1)
print s11_ss_db
* settle 10 ns, then record 40 LO periods
tran 2.8358p 17.2595n 10n
* resample on a uniform grid
linearize v(lo_p) v(lo_n) v(src) v(sig) v(vcc) v(lo_in) v(vb_lo) v(xdut.ea) v(xdut.eb) v(xdut.tail) v(xdut.et1) v(xcore.pair_p) v(xcore.pair_n) v(mix_p) v(mix_n)
let t0 = 10e-9
let n = length(time)
let w = unitvec(n)
let w[n-1] = 0
let wt = 2*pi*5.51e9*(time - t0)
let vd = v(lo_p) - v(lo_n)
let vcm = (v(lo_p) + v(lo_n))/2
* take the LO bin of each waveform
let cd = mean(w*vd*cos(wt))*n*2/(n-1)
let sd = mean(w*vd*sin(wt))*n*2/(n-1)
let cp = mean(w*v(lo_p)*cos(wt))*n*2/(n-1)
let sp = mean(w*v(lo_p)*sin(wt))*n*2/(n-1)
let cn = mean(w*v(lo_n)*cos(wt))*n*2/(n-1)
let sn = mean(w*v(lo_n)*sin(wt))*n*2/(n-1)
let cc = mean(w*vcm*cos(wt))*n*2/(n-1)
let sc = mean(w*vcm*sin(wt))*n*2/(n-1)
let cs1 = mean(w*v(src)*cos(wt))*n*2/(n-1)
let ss1 = mean(w*v(src)*sin(wt))*n*2/(n-1)
let ce = mean(w*v(sig)*cos(wt))*n*2/(n-1)
let se = mean(w*v(sig)*sin(wt))*n*2/(n-1)
let ci = mean(w*v(lo_in)*cos(wt))*n*2/(n-1)
let si = mean(w*v(lo_in)*sin(wt))*n*2/(n-1)
let lo_fund_v = sqrt(cd*cd + sd*sd)
let lo_peak_v = (vecmax(vd) - vecmin(vd))/2
let zp = cp - j(sp)
let zn = cn - j(sn)
let zs = cs1 - j(ss1)
let ze = ce - j(se)
let amp_imb_db = db(zp/zn)
let phase_imb_deg = 180/pi*ph(-zp/zn)
let lo_cm_v = sqrt(cc*cc + sc*sc)
let cm_to_diff_db = 20*log10(lo_cm_v/lo_fund_v)
let lo_in_v = sqrt(ci*ci + si*si)
* reflection from the source EMF and the port voltage
let s11_db = db(2*zs/ze - 1)
let lo_p_mean = mean(w*v(lo_p))*n/(n-1)
let lo_n_mean = mean(w*v(lo_n))*n/(n-1)
let lo_drop_mean = mean(w*v(vcc))*n/(n-1) - (lo_p_mean + lo_n_mean)/2
let vce_a = v(lo_n) - v(xdut.ea)
let vce_b = v(lo_p) - v(xdut.eb)
let vce_t = v(xdut.tail) - v(xdut.et1)
let vce_pair_max = max(vecmax(vce_a), vecmax(vce_b))
let vce_pair_min = min(vecmin(vce_a), vecmin(vce_b))
let vce_tail_max = vecmax(vce_t)
let vce_tail_min = vecmin(vce_t)
let vce_quad_min = min(min(vecmin(v(mix_p)-v(xcore.pair_p)), vecmin(v(mix_n)-v(xcore.pair_p))), min(vecmin(v(mix_p)-v(xcore.pair_n)), vecmin(v(mix_n)-v(xcore.pair_n))))
let vce_quad_max = max(max(vecmax(v(mix_p)-v(xcore.pair_p)), vecmax(v(mix_n)-v(xcore.pair_p))), max(vecmax(v(mix_p)-v(xcore.pair_n)), vecmax(v(mix_n)-v(xcore.pair_n))))
print lo_fund_v lo_peak_v amp_imb_db phase_imb_deg cm_to_diff_db lo_in_v s11_db lo_drop_mean
print vce_pair_max vce_pair_min vce_tail_max vce_tail_min vce_quad_max vce_quad_min
.endc
.end
