Bias tree operating point with its real loads

vcc vcc 0 {vdd}
iiref vcc iref dc 100u
riref vcc iref 10meg
xdut vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* every block at rest on its bias, each balun's input on its own termination
xif vcc 0 if_in if_p if_n vb_if vbp if_balun
xdac vcc 0 if_p if_n vb_dac 0 0 0 0 0 0 0 trim_dac
xlo vcc 0 lo_in lo_p lo_n vb_lo vbn lo_balun
xcore vcc 0 if_p if_n lo_p lo_n mix_p mix_n vbp gilbert_core
xob vcc 0 mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out 0 rf_match
rload rf_out 0 50

.control
save all @q.xlo.xqt1.qnpn13g2[ic] @q.xlo.xqt10.qnpn13g2[ic] @q.xcore.xq_tail1.qnpn13g2[ic] @q.xcore.xq_tail16.qnpn13g2[ic] @q.xif.xqt1.qnpn13g2[ic]
save @q.xob.xq5_1.qnpn13g2[ic] @q.xob.xq5_2.qnpn13g2[ic] @q.xob.xq5_3.qnpn13g2[ic] @q.xob.xq5_4.qnpn13g2[ic]
save @q.xob.xq5_5.qnpn13g2[ic] @q.xob.xq5_6.qnpn13g2[ic] @q.xob.xq5_7.qnpn13g2[ic] @q.xob.xq5_8.qnpn13g2[ic]
op

* tail units, read as device currents in their blocks
let tail_ua = (@q.xlo.xqt1.qnpn13g2[ic] + @q.xlo.xqt10.qnpn13g2[ic]) / 2 * 1e6
let ptat_tail_ua = (@q.xcore.xq_tail1.qnpn13g2[ic] + @q.xcore.xq_tail16.qnpn13g2[ic]) / 2 * 1e6
let if_tail_ua = @q.xif.xqt1.qnpn13g2[ic] * 1e6
let q4_stack_ma = (@q.xob.xq5_1.qnpn13g2[ic] + @q.xob.xq5_2.qnpn13g2[ic] + @q.xob.xq5_3.qnpn13g2[ic] + @q.xob.xq5_4.qnpn13g2[ic] + @q.xob.xq5_5.qnpn13g2[ic] + @q.xob.xq5_6.qnpn13g2[ic] + @q.xob.xq5_7.qnpn13g2[ic] + @q.xob.xq5_8.qnpn13g2[ic]) * 1e3
let vbp_v = v(vbp)
let vce_vbp = v(xdut.vbp_collector) - v(vbp)
let vce_vbp_sink = v(vbp) - v(xdut.vbp_sink_emitter)
let vb_if_drop = v(vcc) - v(vb_if)
let vb_lo_drop = v(vcc) - v(vb_lo)
let supply_ma = -i(vcc) * 1e3
let iref_v = v(iref)
let vbn_v = v(vbn)
let vb_ob_v = v(vb_ob)
let vb_dac_v = v(vb_dac)
let vce_ref = v(xdut.ref_collector) - v(xdut.ref_emitter)
let vce_help = v(xdut.helper_collector) - v(xdut.ref_base)
let vce_anchor = v(xdut.ref_base) - v(xdut.anchor_emitter)
let vce_vbn = v(xdut.vbn_collector) - v(vbn)
let vce_vbn_sink = v(vbn) - v(xdut.vbn_sink_emitter)
let vce_ob = v(xdut.ob_collector) - v(vb_ob)
let vce_ob_sink = v(vb_ob) - v(xdut.ob_sink_emitter)
let vce_if = v(xdut.if_sink) - v(xdut.if_sink_emitter1)
let vce_if_cas = v(vcc) - v(vb_if)
let vce_lo = v(xdut.lo_cascode) - v(xdut.lo_emitter)
let vce_lo_cas = v(vb_lo) - v(xdut.lo_cascode)
let vce_dac = v(xdut.dac_collector) - v(xdut.dac_emitter)
let vce_dac_mul = v(vb_dac)
let vce_all = vector(15)
let vce_all[0] = vce_ref
let vce_all[1] = vce_help
let vce_all[2] = vce_anchor
let vce_all[3] = vce_vbn
let vce_all[4] = vce_vbn_sink
let vce_all[5] = vce_ob
let vce_all[6] = vce_ob_sink
let vce_all[7] = vce_if
let vce_all[8] = vce_if_cas
let vce_all[9] = vce_lo
let vce_all[10] = vce_lo_cas
let vce_all[11] = vce_dac
let vce_all[12] = vce_dac_mul
let vce_all[13] = vce_vbp
let vce_all[14] = vce_vbp_sink
let vce_max_v = vecmax(vce_all)
let vce_min_v = vecmin(vce_all)
print tail_ua ptat_tail_ua if_tail_ua vbn_v vbp_v vb_if_drop vb_lo_drop q4_stack_ma vb_ob_v vb_dac_v iref_v supply_ma vce_max_v vce_min_v
.endc
.end
