v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=pin_x1 lab=x1}
C {iopin.sym} 0 40 0 0 {name=pin_out1 lab=out1}
C {iopin.sym} 0 80 0 0 {name=pin_vdd lab=vdd}
C {lacon_mirror_p_w7_l4_3_3.sym} 320 60 0 0 {name=xmirror}
C {lab_pin.sym} 220 60 0 0 {name=lab1 lab=x1}
C {lab_pin.sym} 220 80 0 0 {name=lab2 lab=out1}
C {lab_pin.sym} 420 60 0 1 {name=lab3 lab=vdd}
