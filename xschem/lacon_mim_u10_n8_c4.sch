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
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=lab1 lab=top}
C {lab_pin.sym} 240 30 0 0 {name=lab2 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=lab3 lab=top}
C {lab_pin.sym} 480 30 0 0 {name=lab4 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lab5 lab=top}
C {lab_pin.sym} 720 30 0 0 {name=lab6 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=lab7 lab=top}
C {lab_pin.sym} 960 30 0 0 {name=lab8 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 160 0 0 {name=C5 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=lab9 lab=top}
C {lab_pin.sym} 240 190 0 0 {name=lab10 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 160 0 0 {name=C6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=lab11 lab=top}
C {lab_pin.sym} 480 190 0 0 {name=lab12 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 160 0 0 {name=C7 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=lab13 lab=top}
C {lab_pin.sym} 720 190 0 0 {name=lab14 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 160 0 0 {name=C8 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=lab15 lab=top}
C {lab_pin.sym} 960 190 0 0 {name=lab16 lab=bottom}
