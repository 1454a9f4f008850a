IF balun two-tone intermodulation

* supply
vcc vcc 0 {vdd}

* tail bias stand-in, 250 uA a unit
ibn vcc dbn 250u
xqbn dbn dbn ebn 0 npn13G2
xrbn ebn 0 0 rppd w=1u l=1.3u
ebn vbn 0 dbn 0 1

* vb_if stand-in, vcc - 0.55 V through 200 ohm
eif vbif_src 0 vcc 0 1
vif vbif_src vbif_int 0.55
rif vbif_int vb_if 200

* two -31 dBm tones from 50 ohm, AC coupled
vs1 sig s2 dc 0 sin(0 17.8m 261meg)
vs2 s2 0 dc 0 sin(0 17.8m 319meg)
rs sig src 50
cs src if_in 10n

xdut vcc 0 if_in if_p if_n vb_if vbn if_balun

* Gilbert IF pair load, 8 units a side at 250 uA
vgc gc 0 {vdd-1.0}
xgp1 gc if_p gep 0 npn13G2
xgp2 gc if_p gep 0 npn13G2
xgp3 gc if_p gep 0 npn13G2
xgp4 gc if_p gep 0 npn13G2
xgp5 gc if_p gep 0 npn13G2
xgp6 gc if_p gep 0 npn13G2
xgp7 gc if_p gep 0 npn13G2
xgp8 gc if_p gep 0 npn13G2
xgn1 gc if_n gen 0 npn13G2
xgn2 gc if_n gen 0 npn13G2
xgn3 gc if_n gen 0 npn13G2
xgn4 gc if_n gen 0 npn13G2
xgn5 gc if_n gen 0 npn13G2
xgn6 gc if_n gen 0 npn13G2
xgn7 gc if_n gen 0 npn13G2
xgn8 gc if_n gen 0 npn13G2
rgep gep gt 37
rgen gen gt 37
igt gt 0 4m

.control
* settle 20 ns, then record one 29 MHz period
tran 8.62069p 54.48276n 20n
* resample on a uniform grid
linearize v(if_p) v(if_n) v(if_in) v(xdut.ea) v(xdut.eb) v(xdut.tail) v(xdut.et1)
let t0 = 20e-9
let vo = v(if_p) - v(if_n)
let vi = v(if_in)
let wt = 2*pi*29e6*(time - t0)
* take DFT bins 9, 11 (tones) and 7, 13 (IM3) over the uniform record
let n = length(time)
let w = unitvec(n)
let w[n-1] = 0
let c9 = mean(w*vo*cos(9*wt))*n
let s9 = mean(w*vo*sin(9*wt))*n
let c11 = mean(w*vo*cos(11*wt))*n
let s11 = mean(w*vo*sin(11*wt))*n
let c7 = mean(w*vo*cos(7*wt))*n
let s7 = mean(w*vo*sin(7*wt))*n
let c13 = mean(w*vo*cos(13*wt))*n
let s13 = mean(w*vo*sin(13*wt))*n
let ci9 = mean(w*vi*cos(9*wt))*n
let si9 = mean(w*vi*sin(9*wt))*n
let a9 = 2*sqrt(c9*c9+s9*s9)/(n-1)
let a11 = 2*sqrt(c11*c11+s11*s11)/(n-1)
let a7 = 2*sqrt(c7*c7+s7*s7)/(n-1)
let a13 = 2*sqrt(c13*c13+s13*s13)/(n-1)
let ai9 = 2*sqrt(ci9*ci9+si9*si9)/(n-1)
let tone_mv = 1000*(a9+a11)/2
let in_tone_mv = 1000*ai9
let im3_dbc = 20*log10(max(a7,a13)/min(a9,a11))
let vce_a_min = vecmin(v(if_n) - v(xdut.ea))
let vce_b_min = vecmin(v(if_p) - v(xdut.eb))
let vce_a_max = vecmax(v(if_n) - v(xdut.ea))
let vce_tail_min = vecmin(v(xdut.tail) - v(xdut.et1))
let vce_tail_max = vecmax(v(xdut.tail) - v(xdut.et1))
print tone_mv in_tone_mv im3_dbc vce_a_min vce_b_min vce_a_max vce_tail_min vce_tail_max
.endc
.end
