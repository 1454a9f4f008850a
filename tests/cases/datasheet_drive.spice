Datasheet table test deck, the core through an include
.include datasheet_drive_top.spice
xtop vcc 0 in out top
.end
