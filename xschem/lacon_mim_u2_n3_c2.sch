v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=pin_top lab=top}
C {iopin.sym} 0 40 0 0 {name=pin_bottom lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=lab1 lab=top}
C {lab_pin.sym} 240 30 0 0 {name=lab2 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=lab3 lab=top}
C {lab_pin.sym} 480 30 0 0 {name=lab4 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lab5 lab=top}
C {lab_pin.sym} 720 30 0 0 {name=lab6 lab=bottom}
