* a dummy with drain and source on one net is skipped and counted
.include cells.spice
xdut inp inn outp outn tail 0 pair
.control
op
show m : vds vdsat
.endc
.end
