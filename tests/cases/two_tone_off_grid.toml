# The linear case with an LO of 5.5 GHz, which makes 189.66 cycles in one 29 MHz period.

base = "two_tone_linear.toml"

[scalars]
lo_hz = 5.5e9
