Bias tree start-up from a supply ramp

* supply and reference ramp together over 100 ns
vcc vcc 0 pwl(0 0 100n {vdd})
iiref vcc iref pwl(0 0 100n 100u)
riref vcc iref 10meg
xdut vcc 0 iref vbn vcas vb_if vb_lo vb_ob vb_dac bias

* decoupling that the IF and LO baluns hang on their bias lines
cvb_if vb_if 0 50p
cvb_lo vb_lo 0 17p

* tail units, 30 of them as in the three blocks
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
xqt11 tail_c vbn et11 0 npn13G2
xrt11 et11 0 0 rppd w=1u l=1.3u
xqt12 tail_c vbn et12 0 npn13G2
xrt12 et12 0 0 rppd w=1u l=1.3u
xqt13 tail_c vbn et13 0 npn13G2
xrt13 et13 0 0 rppd w=1u l=1.3u
xqt14 tail_c vbn et14 0 npn13G2
xrt14 et14 0 0 rppd w=1u l=1.3u
xqt15 tail_c vbn et15 0 npn13G2
xrt15 et15 0 0 rppd w=1u l=1.3u
xqt16 tail_c vbn et16 0 npn13G2
xrt16 et16 0 0 rppd w=1u l=1.3u
xqt17 tail_c vbn et17 0 npn13G2
xrt17 et17 0 0 rppd w=1u l=1.3u
xqt18 tail_c vbn et18 0 npn13G2
xrt18 et18 0 0 rppd w=1u l=1.3u
xqt19 tail_c vbn et19 0 npn13G2
xrt19 et19 0 0 rppd w=1u l=1.3u
xqt20 tail_c vbn et20 0 npn13G2
xrt20 et20 0 0 rppd w=1u l=1.3u
xqt21 tail_c vbn et21 0 npn13G2
xrt21 et21 0 0 rppd w=1u l=1.3u
xqt22 tail_c vbn et22 0 npn13G2
xrt22 et22 0 0 rppd w=1u l=1.3u
xqt23 tail_c vbn et23 0 npn13G2
xrt23 et23 0 0 rppd w=1u l=1.3u
xqt24 tail_c vbn et24 0 npn13G2
xrt24 et24 0 0 rppd w=1u l=1.3u
xqt25 tail_c vbn et25 0 npn13G2
xrt25 et25 0 0 rppd w=1u l=1.3u
xqt26 tail_c vbn et26 0 npn13G2
xrt26 et26 0 0 rppd w=1u l=1.3u
xqt27 tail_c vbn et27 0 npn13G2
xrt27 et27 0 0 rppd w=1u l=1.3u
xqt28 tail_c vbn et28 0 npn13G2
xrt28 et28 0 0 rppd w=1u l=1.3u
xqt29 tail_c vbn et29 0 npn13G2
xrt29 et29 0 0 rppd w=1u l=1.3u
xqt30 tail_c vbn et30 0 npn13G2
xrt30 et30 0 0 rppd w=1u l=1.3u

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
xr41 q4e1 0 0 rsil w=1u l=33u
xq42 q4c q4b q4e2 0 npn13G2
xr42 q4e2 0 0 rsil w=1u l=33u
xq43 q4c q4b q4e3 0 npn13G2
xr43 q4e3 0 0 rsil w=1u l=33u
xq44 q4c q4b q4e4 0 npn13G2
xr44 q4e4 0 0 rsil w=1u l=33u
xq45 q4c q4b q4e5 0 npn13G2
xr45 q4e5 0 0 rsil w=1u l=33u
xq46 q4c q4b q4e6 0 npn13G2
xr46 q4e6 0 0 rsil w=1u l=33u
xq47 q4c q4b q4e7 0 npn13G2
xr47 q4e7 0 0 rsil w=1u l=33u
xq48 q4c q4b q4e8 0 npn13G2
xr48 q4e8 0 0 rsil w=1u l=33u

.options gear reltol=1e-4
.control
tran 10n 8u
let if_drop = v(vcc) - v(vb_if)
let lo_drop = v(vcc) - v(vb_lo)
let tail_each = -i(vtail) / 30 * 1e6
let q4_stack = -i(vq4c) * 1e3
meas tran tail_start_ua find tail_each at=8u
meas tran vbn_start_v find v(vbn) at=8u
meas tran vb_if_start_drop find if_drop at=8u
meas tran vb_lo_start_drop find lo_drop at=8u
meas tran q4_start_ma find q4_stack at=8u
meas tran vbn_max max v(vbn)
meas tran vbn_settle_s when v(vbn)=0.98*vbn_start_v cross=last
meas tran vb_if_settle_s when if_drop=1.02*vb_if_start_drop cross=last
let vbn_overshoot_mv = (vbn_max - vbn_start_v) * 1e3
print vbn_overshoot_mv
.endc
.end
