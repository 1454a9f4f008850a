# Synthetic model parameters for the two-tone tests: straight tables and an IF pair so
# heavily degenerated (1 A a side against 100 ohm) that the cascade is linear.

[scalars]
temp_c = 27.0
if_hz = 290e6
lo_hz = 5.51e9
input_per_emf = 0.5
if_balun_gain = 4.0
core_gm_s = 0.01
core_side_a = 1.0
load_if_ohm = 120.0
load_rf_ohm = 110.0
load_lo_ohm = 110.0
output_rf = 0.5
output_lo = 0.5
match_rf = 0.99
match_lo = 0.99
lo_input_per_emf = 0.5
lo_pole = 0.9
imbalance_a = 0.0
tone_shift_a = 0.0
tone_shift_settled_a = 0.0
if_dbm = -25.0
emitter_cap_diff_f = 0.0
quad_cbc_diff_f = 0.0
ripple_coupling_re = 0.0
ripple_coupling_im = 0.0
cm_lo_per_emf = 1e-3
output_cm_gain = 1e-2
core_noise_if = 5e-8
output_noise_rf = 3e-9

# Each table is y = slope * (x + cubic * x^3) on evenly spaced points over +-span,
# or slope * tanh(x / scale) where a scale is given.
[tables.if_table]
span = 0.2
points = 401
slope = 4.0
cubic = 0.0

[tables.pair_table]
span = 1.0
points = 41
slope = 0.01
cubic = 0.0

[tables.lo_table]
span = 0.6
points = 97
slope = 1.5
cubic = 0.0

[tables.steering_table]
span = 1.0
points = 401
slope = 1.0
scale = 0.03

[tables.emitter_table]
span = 1.0
points = 41
slope = 0.1
cubic = 0.0

# a matched quad, so its two pairs steer alike
[tables.quad_offset_table]
span = 1.0
points = 41
slope = 0.0
cubic = 0.0

[tables.output_table]
span = 1.0
points = 801
slope = 0.25
cubic = 0.0
