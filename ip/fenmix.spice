* Fenmix top level
.subckt fenmix vcc gnd if_in lo_in rf_out iref trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5

* blocks
xbias vcc gnd iref vbn vbp vb_if vb_lo vb_ob vb_dac bias
xif vcc gnd if_in if_p if_n vb_if vbp if_balun
xlo vcc gnd lo_in lo_p lo_n vb_lo vbn lo_balun
xdac vcc gnd if_p if_n vb_dac trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5 trim_dac
xcore vcc gnd if_p if_n lo_p lo_n mix_p mix_n vbp gilbert_core
xob vcc gnd mix_p mix_n ob_out vb_ob output_balun
xmatch ob_out rf_out gnd rf_match

* estimated wire loads
* Each differential pair of wires is routed as a mirrored pair, so both sides get the same load.
xwire_if_p if_p gnd cparasitic c=25f     $ IF balun to core, about 100 um
xwire_if_n if_n gnd cparasitic c=25f
xwire_lo_p lo_p gnd cparasitic c=15f     $ LO balun to quad, about 60 um, kept short
xwire_lo_n lo_n gnd cparasitic c=15f
xwire_ob ob_out gnd cparasitic c=30f     $ core edge to the match, about 120 um
xwire_if_in if_in gnd cparasitic c=40f   $ pad to IF balun
xwire_lo_in lo_in gnd cparasitic c=40f   $ pad to LO balun
xwire_vbn vbn gnd cparasitic c=20f       $ bias rail to the LO balun tail
xwire_vbp vbp gnd cparasitic c=40f       $ bias rail to the IF balun and core tails
xwire_vb_if vb_if gnd cparasitic c=20f
xwire_vb_lo vb_lo gnd cparasitic c=20f
xwire_vb_ob vb_ob gnd cparasitic c=20f
xwire_vb_dac vb_dac gnd cparasitic c=20f
.ends fenmix
