* a PMOS with positive vds and vdsat, as ngspice shows it
.include cells.spice
xdut in out bias vdd 0 stage
vsupply vdd 0 1.2
.control
op
show m : id vgs vds vdsat
.endc
.end
