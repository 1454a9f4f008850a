Datasheet table test deck, the bias alone
xdut vcc 0 iref vbn bias
.end
