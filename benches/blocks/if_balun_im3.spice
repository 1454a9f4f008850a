IF balun two-tone intermodulation

* supply, and the bias block fed 100 uA from vcc
vcc vcc 0 {vdd}
iiref vcc iref dc 100u
riref vcc iref 10meg
xbias vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* two -31 dBm tones from 50 ohm, coupled through 10 nF
vs1 sig s2 dc 0 sin(0 17.8m 261meg)
vs2 s2 0 dc 0 sin(0 17.8m 319meg)
rs sig src 50
cs src if_in 10n

xdut vcc 0 if_in if_p if_n vb_if vbp if_balun

* next stages, the trim DAC at code 0 and the Gilbert core with its LO balun at rest, into the output balun and match
xdac vcc 0 if_p if_n vb_dac 0 0 0 0 0 0 0 trim_dac
xlo vcc 0 lo_in lo_p lo_n vb_lo vbn lo_balun
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbp gilbert_core
xob vcc 0 mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out 0 rf_match
rload rf_out 0 50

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
