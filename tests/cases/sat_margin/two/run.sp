* two devices with unequal margins, 200 mV at xdut.xma and 150 mV at xdut.xmb
.include cells.spice
xdut a b bias 0 sinks
.end
