* a device in triode has a negative margin
.include cells.spice
xdut a b en bias 0 switch
.end
