* nets are followed through the ports of nested cells
.include cells.spice
xdut inp out tail 0 amp
.end
