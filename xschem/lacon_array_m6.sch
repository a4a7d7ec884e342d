v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=pin_out lab=out}
C {iopin.sym} 0 40 0 0 {name=pin_out1 lab=out1}
C {iopin.sym} 0 80 0 0 {name=pin_vdd lab=vdd}
C {lacon_array_p_w7_l1p5_1x8_8.sym} 320 60 0 0 {name=xarray}
C {lab_pin.sym} 220 60 0 0 {name=lab1 lab=out}
C {lab_pin.sym} 220 80 0 0 {name=lab2 lab=out1}
C {lab_pin.sym} 420 60 0 1 {name=lab3 lab=vdd}
