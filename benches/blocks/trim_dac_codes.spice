Trim DAC transfer over all 127 codes

vcc vcc 0 {vdd}
iiref vcc iref dc 100u
riref vcc iref 10meg
xbias vcc 0 iref vbn vbp vb_if vb_lo vb_ob vb_dac bias

* IF balun load at rest, its input on the termination alone
xif vcc 0 if_in if_p if_n vb_if vbp if_balun

* DAC, with a probe in each output
vifp if_p dac_p 0
vifn if_n dac_n 0

* AC probes for the load on each IF line
iacp 0 if_p dc 0 ac 0
iacn 0 if_n dc 0 ac 0
xdut vcc 0 dac_p dac_n vb_dac trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5 trim_dac

* bits through 1 kohm
vsign sign_src 0 0
vmag0 mag0_src 0 0
vmag1 mag1_src 0 0
vmag2 mag2_src 0 0
vmag3 mag3_src 0 0
vmag4 mag4_src 0 0
vmag5 mag5_src 0 0
rsign sign_src trim_sign 1k
rmag0 mag0_src trim_mag0 1k
rmag1 mag1_src trim_mag1 1k
rmag2 mag2_src trim_mag2 1k
rmag3 mag3_src trim_mag3 1k
rmag4 mag4_src trim_mag4 1k
rmag5 mag5_src trim_mag5 1k

* IF balun load resistor, for the step at this corner
vrc rc_top 0 1
xrc rc_top 0 0 rppd w=7u l=37.5u

.options gear reltol=1e-4
.control
let current = vector(128)
let vce_dac = vector(10)
let vce_off = vector(3)
let skew = vector(2)
let supply = vector(2)
let m = 0
let s = 0
let bit = 0
op
let vdd_now = v(vcc)
set vdd_value = "$&vdd_now"
let rc_ohm = 1 / (-i(vrc))
set rc_value = "$&rc_ohm"
repeat 2
  let m = 0
  repeat 64
    let bit = s * $vdd_value
    alter vsign dc = $&bit
    let bit = (m - 2 * floor(m / 2)) * $vdd_value
    alter vmag0 dc = $&bit
    let bit = (floor(m / 2) - 2 * floor(m / 4)) * $vdd_value
    alter vmag1 dc = $&bit
    let bit = (floor(m / 4) - 2 * floor(m / 8)) * $vdd_value
    alter vmag2 dc = $&bit
    let bit = (floor(m / 8) - 2 * floor(m / 16)) * $vdd_value
    alter vmag3 dc = $&bit
    let bit = (floor(m / 16) - 2 * floor(m / 32)) * $vdd_value
    alter vmag4 dc = $&bit
    let bit = (floor(m / 32) - 2 * floor(m / 64)) * $vdd_value
    alter vmag5 dc = $&bit
    op
    let index = s * 64 + m
    let current[index] = i(vifn) - i(vifp)
    destroy op2
    let m = m + 1
  end
  let s = s + 1
end

* order the codes from -63 to +63, current into the DAC from if_p less if_n
let ordered = vector(127)
let j = 0
repeat 127
  if j < 63
    let ordered[j] = -current[127 - j]
  else
    let ordered[j] = -current[j - 63]
  end
  let j = j + 1
end

* figures
let lsb = (ordered[126] - ordered[0]) / 126
let step = vector(126)
let j = 0
repeat 126
  let step[j] = (ordered[j + 1] - ordered[j]) / lsb
  let j = j + 1
end
let dac_lsb_na = lsb * 1e9
let dac_fs_pos_ua = ordered[126] * 1e6
let dac_fs_neg_ua = ordered[0] * 1e6
let dac_dnl_max_lsb = vecmax(abs(step - 1))
let dac_step_min_lsb = vecmin(step)
let dac_code0_na = max(abs(current[0]), abs(current[64])) * 1e9
let rc_value = $rc_value
let dac_step_mv = lsb * rc_value * 1e3
print dac_lsb_na dac_fs_pos_ua dac_fs_neg_ua dac_dnl_max_lsb dac_step_min_lsb dac_code0_na dac_step_mv rc_value

* headroom of the DAC's npn devices at full scale, code 1 and code 0, the lowest of those conducting
alter vsign dc = 0
alter vmag0 dc = $vdd_value
alter vmag1 dc = $vdd_value
alter vmag2 dc = $vdd_value
alter vmag3 dc = $vdd_value
alter vmag4 dc = $vdd_value
alter vmag5 dc = $vdd_value
op
let vce_dac[0] = v(xdut.bit5) - v(xdut.bit5_emitter_1)
let vce_dac[1] = v(xdut.bit2) - v(xdut.bit2_emitter_1)
let vce_dac[2] = v(xdut.dump) - v(xdut.bit0_emitter_1)
let vce_dac[3] = v(dac_p) - v(xdut.cascode_p)
let vce_dac[4] = v(xdut.dump_collector) - v(xdut.dump)
let vce_off[0] = v(dac_n) - v(xdut.cascode_n)
let vce_dac[5] = v(vcc) - v(xdut.dump_collector)
let vce_dac[6] = v(xdut.cascode_middle) - v(xdut.cascode_foot)
let dac_sum_v = v(xdut.sum)
let dac_tap_v = v(xdut.cascode_p)
let dac_cascode_base_v = v(xdut.cascode_base)
let dac_emitter_mv = v(xdut.bit5_emitter_1) * 1e3
let supply[0] = -i(vcc)
print dac_sum_v dac_tap_v dac_cascode_base_v dac_emitter_mv
destroy op2
alter vmag1 dc = 0
alter vmag2 dc = 0
alter vmag3 dc = 0
alter vmag4 dc = 0
alter vmag5 dc = 0
op
let vce_dac[7] = v(xdut.bit0) - v(xdut.bit0_emitter_1)
let vce_dac[8] = v(xdut.dump) - v(xdut.bit0_emitter_1)
let vce_dac[9] = v(xdut.dump_collector) - v(xdut.dump)
destroy op2
alter vmag0 dc = 0
op
let vce_off[1] = v(dac_p) - v(xdut.cascode_p)
let vce_off[2] = v(dac_n) - v(xdut.cascode_n)
let supply[1] = -i(vcc)
let dac_supply_ua = (supply[0] - supply[1]) * 1e6
let highest = vector(2)
let highest[0] = vecmax(vce_dac)
let highest[1] = vecmax(vce_off)
let dac_vce_max_v = vecmax(highest)
let dac_vce_min_v = vecmin(vce_dac)
print dac_vce_max_v dac_vce_min_v dac_supply_ua

* capacitance skew between the IF lines at 2 f_LO, for either sign at code 10
let s = 0
repeat 2
  let bit = s * $vdd_value
  alter vsign dc = $&bit
  alter vmag0 dc = 0
  alter vmag1 dc = $vdd_value
  alter vmag2 dc = 0
  alter vmag3 dc = $vdd_value
  alter iacp ac = 1
  alter iacn ac = 0
  ac lin 1 11.02e9 11.02e9
  let skew[s] = imag(1 / v(if_p)) / (2 * pi * 11.02e9)
  destroy all
  alter iacp ac = 0
  alter iacn ac = 1
  ac lin 1 11.02e9 11.02e9
  let skew[s] = skew[s] - imag(1 / v(if_n)) / (2 * pi * 11.02e9)
  destroy all
  let s = s + 1
end
let dac_cap_swing_ff = abs(skew[1] - skew[0]) * 1e15
let dac_cap_skew_ff = skew[0] * 1e15
print dac_cap_swing_ff dac_cap_skew_ff
.endc
.end
