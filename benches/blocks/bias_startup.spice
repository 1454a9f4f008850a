Bias tree start-up from a supply ramp

* supply and reference ramp together over 100 ns
vcc vcc 0 pwl(0 0 100n {vdd})
iiref vcc iref pwl(0 0 100n 100u)
riref vcc iref 10meg
xdut vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* decoupling that the IF and LO baluns hang on their bias lines
cvb_if vb_if 0 100p
cvb_lo vb_lo 0 17p

* LO balun tail units on vbn, 10 of them
vtail tail_c 0 0.6
xqt1 tail_c vbn et1 0 npn13G2
xrt1 et1 0 0 rppd w=1u l=1.3u
xqt2 tail_c vbn et2 0 npn13G2
xrt2 et2 0 0 rppd w=1u l=1.3u
xqt3 tail_c vbn et3 0 npn13G2
xrt3 et3 0 0 rppd w=1u l=1.3u
xqt4 tail_c vbn et4 0 npn13G2
xrt4 et4 0 0 rppd w=1u l=1.3u
xqt5 tail_c vbn et5 0 npn13G2
xrt5 et5 0 0 rppd w=1u l=1.3u
xqt6 tail_c vbn et6 0 npn13G2
xrt6 et6 0 0 rppd w=1u l=1.3u
xqt7 tail_c vbn et7 0 npn13G2
xrt7 et7 0 0 rppd w=1u l=1.3u
xqt8 tail_c vbn et8 0 npn13G2
xrt8 et8 0 0 rppd w=1u l=1.3u
xqt9 tail_c vbn et9 0 npn13G2
xrt9 et9 0 0 rppd w=1u l=1.3u
xqt10 tail_c vbn et10 0 npn13G2
xrt10 et10 0 0 rppd w=1u l=1.3u

* IF balun and core tail units on vbp, 20 of them
vptail ptail_c 0 0.6
xqp1 ptail_c vbp ep1 0 npn13G2
xrp1 ep1 0 0 rppd w=1u l=0.874u
xqp2 ptail_c vbp ep2 0 npn13G2
xrp2 ep2 0 0 rppd w=1u l=0.874u
xqp3 ptail_c vbp ep3 0 npn13G2
xrp3 ep3 0 0 rppd w=1u l=0.874u
xqp4 ptail_c vbp ep4 0 npn13G2
xrp4 ep4 0 0 rppd w=1u l=0.874u
xqp5 ptail_c vbp ep5 0 npn13G2
xrp5 ep5 0 0 rppd w=1u l=0.874u
xqp6 ptail_c vbp ep6 0 npn13G2
xrp6 ep6 0 0 rppd w=1u l=0.874u
xqp7 ptail_c vbp ep7 0 npn13G2
xrp7 ep7 0 0 rppd w=1u l=0.874u
xqp8 ptail_c vbp ep8 0 npn13G2
xrp8 ep8 0 0 rppd w=1u l=0.874u
xqp9 ptail_c vbp ep9 0 npn13G2
xrp9 ep9 0 0 rppd w=1u l=0.874u
xqp10 ptail_c vbp ep10 0 npn13G2
xrp10 ep10 0 0 rppd w=1u l=0.874u
xqp11 ptail_c vbp ep11 0 npn13G2
xrp11 ep11 0 0 rppd w=1u l=0.874u
xqp12 ptail_c vbp ep12 0 npn13G2
xrp12 ep12 0 0 rppd w=1u l=0.874u
xqp13 ptail_c vbp ep13 0 npn13G2
xrp13 ep13 0 0 rppd w=1u l=0.874u
xqp14 ptail_c vbp ep14 0 npn13G2
xrp14 ep14 0 0 rppd w=1u l=0.874u
xqp15 ptail_c vbp ep15 0 npn13G2
xrp15 ep15 0 0 rppd w=1u l=0.874u
xqp16 ptail_c vbp ep16 0 npn13G2
xrp16 ep16 0 0 rppd w=1u l=0.874u
xqp17 ptail_c vbp ep17 0 npn13G2
xrp17 ep17 0 0 rppd w=1u l=0.874u
xqp18 ptail_c vbp ep18 0 npn13G2
xrp18 ep18 0 0 rppd w=1u l=0.874u
xqp19 ptail_c vbp ep19 0 npn13G2
xrp19 ep19 0 0 rppd w=1u l=0.874u
xqp20 ptail_c vbp ep20 0 npn13G2
xrp20 ep20 0 0 rppd w=1u l=0.874u

* IF balun base load, 16 units sharing its 1 mA tail
vifc ifc 0 1.8
xqif1 ifc vb_if ife 0 npn13G2
xqif2 ifc vb_if ife 0 npn13G2
xqif3 ifc vb_if ife 0 npn13G2
xqif4 ifc vb_if ife 0 npn13G2
xqif5 ifc vb_if ife 0 npn13G2
xqif6 ifc vb_if ife 0 npn13G2
xqif7 ifc vb_if ife 0 npn13G2
xqif8 ifc vb_if ife 0 npn13G2
xqif9 ifc vb_if ife 0 npn13G2
xqif10 ifc vb_if ife 0 npn13G2
xqif11 ifc vb_if ife 0 npn13G2
xqif12 ifc vb_if ife 0 npn13G2
xqif13 ifc vb_if ife 0 npn13G2
xqif14 ifc vb_if ife 0 npn13G2
xqif15 ifc vb_if ife 0 npn13G2
xqif16 ifc vb_if ife 0 npn13G2
iif ife 0 1m

* LO balun base load, 10 units sharing its 2.5 mA tail
vloc loc 0 2.2
xqlo1 loc vb_lo loe 0 npn13G2
xqlo2 loc vb_lo loe 0 npn13G2
xqlo3 loc vb_lo loe 0 npn13G2
xqlo4 loc vb_lo loe 0 npn13G2
xqlo5 loc vb_lo loe 0 npn13G2
xqlo6 loc vb_lo loe 0 npn13G2
xqlo7 loc vb_lo loe 0 npn13G2
xqlo8 loc vb_lo loe 0 npn13G2
xqlo9 loc vb_lo loe 0 npn13G2
xqlo10 loc vb_lo loe 0 npn13G2
ilo loe 0 2.5m

* output balun Q4, 8 units behind its 2 kohm base resistor
vq4c q4c 0 1.1
xrq4b vb_ob q4b 0 rppd w=1u l=7.4u
xq41 q4c q4b q4e1 0 npn13G2
xr41 q4e1 0 0 rppd w=4u l=3.43u
xq42 q4c q4b q4e2 0 npn13G2
xr42 q4e2 0 0 rppd w=4u l=3.43u
xq43 q4c q4b q4e3 0 npn13G2
xr43 q4e3 0 0 rppd w=4u l=3.43u
xq44 q4c q4b q4e4 0 npn13G2
xr44 q4e4 0 0 rppd w=4u l=3.43u
xq45 q4c q4b q4e5 0 npn13G2
xr45 q4e5 0 0 rppd w=4u l=3.43u
xq46 q4c q4b q4e6 0 npn13G2
xr46 q4e6 0 0 rppd w=4u l=3.43u
xq47 q4c q4b q4e7 0 npn13G2
xr47 q4e7 0 0 rppd w=4u l=3.43u
xq48 q4c q4b q4e8 0 npn13G2
xr48 q4e8 0 0 rppd w=4u l=3.43u

.options gear reltol=1e-4
.control
tran 10n 16u
let if_drop = v(vcc) - v(vb_if)
let lo_drop = v(vcc) - v(vb_lo)
let tail_each = -i(vtail) / 10 * 1e6
let ptail_each = -i(vptail) / 20 * 1e6
let q4_stack = -i(vq4c) * 1e3
meas tran tail_start_ua find tail_each at=8u
meas tran vbn_start_v find v(vbn) at=8u
meas tran ptat_tail_start_ua find ptail_each at=8u
meas tran ptat_tail_late_ua find ptail_each at=16u
meas tran vbp_start_v find v(vbp) at=8u
meas tran vb_if_start_drop find if_drop at=8u
meas tran vb_lo_start_drop find lo_drop at=8u
meas tran q4_start_ma find q4_stack at=8u
meas tran vb_dac_start_v find v(vb_dac) at=8u
meas tran vb_dac_late_v find v(vb_dac) at=16u
meas tran vbn_max max v(vbn)
meas tran vbn_settle_s when v(vbn)=0.98*vbn_start_v cross=last
meas tran vb_if_settle_s when if_drop=1.02*vb_if_start_drop cross=last
let vbn_overshoot_mv = (vbn_max - vbn_start_v) * 1e3
let ptat_tail_settled_pct = 100 * ptat_tail_start_ua / ptat_tail_late_ua
let vb_dac_start_error_mv = (vb_dac_start_v - vb_dac_late_v) * 1e3
print vbn_overshoot_mv ptat_tail_settled_pct vb_dac_start_error_mv
.endc
.end
