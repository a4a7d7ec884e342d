v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=pin_ib lab=ib}
C {iopin.sym} 0 40 0 0 {name=pin_tail lab=tail}
C {iopin.sym} 0 80 0 0 {name=pin_out lab=out}
C {iopin.sym} 0 120 0 0 {name=pin_vss lab=vss}
C {lacon_mirror_n_w1_l2_1_2_7.sym} 320 60 0 0 {name=xmirror}
C {lab_pin.sym} 220 60 0 0 {name=lab1 lab=ib}
C {lab_pin.sym} 220 80 0 0 {name=lab2 lab=tail}
C {lab_pin.sym} 420 60 0 1 {name=lab3 lab=out}
C {lab_pin.sym} 420 80 0 1 {name=lab4 lab=vss}
