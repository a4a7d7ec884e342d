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
C {lacon_mim_u10_n8_c4.sym} 320 60 0 0 {name=xcap}
C {lab_pin.sym} 220 60 0 0 {name=lab1 lab=top}
C {lab_pin.sym} 420 60 0 1 {name=lab2 lab=bottom}
