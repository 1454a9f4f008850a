gilbert core conversion gain and headroom through the output balun and match

* Supply, and the bias block fed 100 uA from vcc
vcc vcc 0 {vdd}
.options rshunt=1e12
iiref vcc iref dc 100u
riref vcc iref 10meg
xbias vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* Raise each tone over the 6.9 ns of settling, so no coupling transient reads as LO
.param ramp_s=6.8966e-9
.func envelope(t) {t < ramp_s ? 0.5*(1 - cos(pi*t/ramp_s)) : 1}

* Drive the IF balun with -25 dBm from 50 ohm, through 10 nF
bif if_emf 0 v = 0.03557*envelope(time)*sin(2*pi*290e6*time)
rif if_emf if_src 50
cif if_src if_in 10n
xif vcc 0 if_in if_p if_n vb_if vbp if_balun
xdac vcc 0 if_p if_n vb_dac 0 0 0 0 0 0 0 trim_dac

* Drive the LO balun with 0 dBm from 50 ohm, through 10 nF
blo lo_emf 0 v = 0.6325*envelope(time)*sin(2*pi*5.51e9*time)
rlo lo_emf lo_src 50
clo lo_src lo_in 10n
xlo vcc 0 lo_in lo_p lo_n vb_lo vbn lo_balun

* Blocks under test, into 50 ohm
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbp gilbert_core
xob vcc 0 mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out 0 rf_match
rload rf_out 0 50

.control

* Run two IF periods to settle, then record four
tran 3.3674p 20.6897n 6.8966n 3.3674p
let supply_ma = -mean(i(vcc)) * 1000
print supply_ma

* Check VCE of every npn, the lowest only while it conducts
define larger(first, second) (first + second + abs(first - second)) / 2
define smaller(first, second) (first + second - abs(first - second)) / 2
define conducting(col, base, emit) (col - emit) + 10 * ((base - emit) lt 0.7)
let vce_max_v = 0
let vce_min_v = 10

* Check the quad
let vce_max_v = larger(vce_max_v, vecmax(v(mix_p) - v(xcore.pair_p)))
let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(mix_p), v(lo_p), v(xcore.pair_p))))
let vce_max_v = larger(vce_max_v, vecmax(v(mix_n) - v(xcore.pair_p)))
let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(mix_n), v(lo_n), v(xcore.pair_p))))
let vce_max_v = larger(vce_max_v, vecmax(v(mix_p) - v(xcore.pair_n)))
let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(mix_p), v(lo_n), v(xcore.pair_n))))
let vce_max_v = larger(vce_max_v, vecmax(v(mix_n) - v(xcore.pair_n)))
let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(mix_n), v(lo_p), v(xcore.pair_n))))

* Check the IF pair and the output balun
foreach k 1 2 3 4 5 6 7 8
  let vce_max_v = larger(vce_max_v, vecmax(v(xcore.pair_p) - v(xcore.emit_p$k)))
  let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(xcore.pair_p), v(if_p), v(xcore.emit_p$k))))
  let vce_max_v = larger(vce_max_v, vecmax(v(xcore.pair_n) - v(xcore.emit_n$k)))
  let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(xcore.pair_n), v(if_n), v(xcore.emit_n$k))))
  let vce_max_v = larger(vce_max_v, vecmax(v(vcc) - v(xob.q5_e$k)))
  let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(vcc), v(mix_p), v(xob.q5_e$k))))
  let vce_max_v = larger(vce_max_v, vecmax(v(xob.x) - v(xob.q4_e$k)))
  let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(xob.x), v(xob.q4_b), v(xob.q4_e$k))))
end

* Check the tail
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let vce_max_v = larger(vce_max_v, vecmax(v(xcore.tail) - v(xcore.tail_e$k)))
  let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(xcore.tail), v(vbp), v(xcore.tail_e$k))))
end
let tail_min_v = vecmin(v(xcore.tail))
print vce_max_v vce_min_v tail_min_v

* Take the tones on a uniform grid of exactly four IF periods
linearize v(rf_out) v(mix_p) v(mix_n) v(if_p) v(if_n)
let last = length(time) - 2
let t = time[0,last]
let rf = v(rf_out)[0,last]
let mix = v(mix_p)[0,last] - v(mix_n)[0,last]
let ifd = v(if_p)[0,last] - v(if_n)[0,last]
let wif = 2 * pi * 290e6 * t
let wrf = 2 * pi * 5.8e9 * t
let wlo = 2 * pi * 5.51e9 * t
let if_amp = 2 * sqrt(mean(ifd * cos(wif))^2 + mean(ifd * sin(wif))^2)
let mix_amp = 2 * sqrt(mean(mix * cos(wrf))^2 + mean(mix * sin(wrf))^2)
let rf_amp = 2 * sqrt(mean(rf * cos(wrf))^2 + mean(rf * sin(wrf))^2)
let rf_lo_amp = 2 * sqrt(mean(rf * cos(wlo))^2 + mean(rf * sin(wlo))^2)
let core_gain_db = db(mix_amp / if_amp)
let chain_gain_db = db(rf_amp / mix_amp)
let conv_gain_db = db(rf_amp / if_amp)
let lo_ft_dbc = db(rf_lo_amp / rf_amp)
print if_amp rf_amp core_gain_db chain_gain_db conv_gain_db lo_ft_dbc
.endc
.end
