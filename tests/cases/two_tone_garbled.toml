# The linear case with a tone power that is not a number.

base = "two_tone_linear.toml"
tone_dbm = "minus thirty"
