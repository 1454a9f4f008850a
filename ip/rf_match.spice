* Fenmix output match
.subckt rf_match ob_out rf_out gnd

* Series inductor with its loss for Q = 10 at 5.8 GHz
* The PDK has no inductor model, so the inductance is ideal and the loss is a kit rsil.
lseries ob_out match_l 0.4n    $ 0.4 nH, also cancels the DC block's -j5 ohm
xr_loss match_l match_m gnd rsil w=10u l=0.8u    $ 1.46 ohm, Q = 10 for 0.4 nH

* Shunt and DC block
xc_shunt match_m gnd cap_cmim w=7u l=7u    $ 74 fF, the smallest cap_cmim
xc_block match_m rf_out cap_cmim w=60u l=60u    $ 5.4 pF, -j5 ohm at 5.8 GHz

.ends rf_match
