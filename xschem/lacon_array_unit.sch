v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=pin_du lab=du}
C {iopin.sym} 0 40 0 0 {name=pin_dr lab=dr}
C {iopin.sym} 0 80 0 0 {name=pin_g lab=g}
C {iopin.sym} 0 120 0 0 {name=pin_vdd lab=vdd}
C {lacon_array_p_w7_l1p5_1x8_1_7.sym} 320 60 0 0 {name=xarray}
C {lab_pin.sym} 220 60 0 0 {name=lab1 lab=du}
C {lab_pin.sym} 220 80 0 0 {name=lab2 lab=dr}
C {lab_pin.sym} 420 60 0 1 {name=lab3 lab=g}
C {lab_pin.sym} 420 80 0 1 {name=lab4 lab=vdd}
