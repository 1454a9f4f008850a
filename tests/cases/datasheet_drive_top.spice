* Datasheet table test top level
.subckt top vcc gnd in out
xbias vcc gnd iref vbn bias
xcore vcc gnd in out vbn core gain=2
.ends top
