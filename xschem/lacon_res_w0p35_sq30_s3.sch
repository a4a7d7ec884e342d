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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 0 0 0 {name=R1 L=3.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=lab1 lab=a}
C {lab_pin.sym} 240 -30 0 0 {name=lab2 lab=r1}
C {lab_pin.sym} 220 0 0 0 {name=lab3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 0 0 0 {name=R2 L=3.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=lab4 lab=r1}
C {lab_pin.sym} 480 -30 0 0 {name=lab5 lab=r2}
C {lab_pin.sym} 460 0 0 0 {name=lab6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 0 0 0 {name=R3 L=3.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=lab7 lab=r2}
C {lab_pin.sym} 720 -30 0 0 {name=lab8 lab=b}
C {lab_pin.sym} 700 0 0 0 {name=lab9 lab=vss}
