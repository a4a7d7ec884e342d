v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=pin_a lab=a}
C {iopin.sym} 0 40 0 0 {name=pin_b lab=b}
C {iopin.sym} 0 80 0 0 {name=pin_vss lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 0 0 0 {name=R1 L=13.395 mult=1 model=res_xhigh_po_1p41 spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=lab1 lab=a}
C {lab_pin.sym} 240 -30 0 0 {name=lab2 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=lab3 lab=vss}
