gilbert core conversion gain and headroom through the output balun and match

* Supply
vcc vcc 0 {vdd}
.options rshunt=1e12

* Set vbn with a replica tail unit at 250 uA
itail vcc tail_rep 250u
xq_tail_rep tail_rep tail_rep_b tail_rep_e 0 npn13G2 Nx=1
xr_tail_rep tail_rep_e 0 0 rppd w=1u l=1.3u
rtail_rep tail_rep_b vbn 1k
evbn vbn 0 table {v(tail_rep)} = (0, 0) (1.5, 1.5)

* Set vb_ob with a replica Q4 unit at 4.5 mA / 8 and its scaled bias resistor
iob vcc ob_rep 562.5u
xq_ob_rep ob_rep ob_rep_b ob_rep_e 0 npn13G2 Nx=1
xr_ob_rep ob_rep_e 0 0 rsil w=1u l=33u
rob_rep ob_rep_b vb_ob 16k
evb_ob vb_ob 0 table {v(ob_rep)} = (0, 0) (1.5, 1.5)

* Drive the IF as the IF balun does, 0.5 mA into 1.4 kohm rppd loads, 80 mV peak for -25 dBm at if_in (gain 4.5)
xr_ifp vcc if_p 0 rppd w=2u l=10.55u
xr_ifn vcc if_n 0 rppd w=2u l=10.55u
iifp if_p 0 dc 0.5m sin(0.5m 28.6u 290meg)
iifn if_n 0 dc 0.5m sin(0.5m -28.6u 290meg)

* Drive the LO differentially, 0.25 V peak, from 100 ohm
vlop lop_src 0 dc {vdd - 0.1} sin({vdd - 0.1} 0.125 5.51g)
vlon lon_src 0 dc {vdd - 0.1} sin({vdd - 0.1} -0.125 5.51g)
rlop lop_src lo_p 100
rlon lon_src lo_n 100

* Blocks under test, into 50 ohm
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbn gilbert_core
xob vcc 0 mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out 0 rf_match
rload rf_out 0 50

.control

* Run two IF periods to settle, then record four
tran 3.3674p 20.6897n 6.8966n 3.3674p
let supply_ma = -mean(i(vcc)) * 1000 - 0.25 - 0.5625 - 1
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
  let vce_min_v = smaller(vce_min_v, vecmin(conducting(v(xcore.tail), v(vbn), v(xcore.tail_e$k))))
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
