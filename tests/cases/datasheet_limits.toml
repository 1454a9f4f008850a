# Datasheet table test limits

[[spec]]
name = "gain"
figure = "drive.gain_db"
min = 0
unit = "dB"
about = "gain at every corner"

[[spec]]
name = "gain_top"
figure = "drive.gain_db"
max = 100
stretch = true
unit = "dB"
about = "highest gain, for the spread goal"

[[goal]]
figure = "gain_spread_db"
value = "spec.gain_top - spec.gain"
max = 3

[[spec]]
name = "feedthrough"
figure = "trimmed.ft_dbc"
max = -35
unit = "dBc"
samples = 2
about = "feedthrough after trim"

[[spec]]
name = "feedthrough_untrimmed"
figure = "trimmed.ft_untrimmed_dbc"
stretch = true
unit = "dBc"
samples = 2
about = "feedthrough before trim, reported"

[[spec]]
name = "tail"
figure = "start.tail_ua"
min = 237.5
max = 262.5
unit = "uA"
about = "tail current after start-up"

[[spec]]
name = "agreement"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "model against transistors"
