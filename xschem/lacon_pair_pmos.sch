v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=pin_inp lab=inp}
C {iopin.sym} 0 40 0 0 {name=pin_inn lab=inn}
C {iopin.sym} 0 80 0 0 {name=pin_outp lab=outp}
C {iopin.sym} 0 120 0 0 {name=pin_outn lab=outn}
C {iopin.sym} 0 160 0 0 {name=pin_tail lab=tail}
C {iopin.sym} 0 200 0 0 {name=pin_vdd lab=vdd}
C {lacon_diffpair_ic_w3_l1_f4.sym} 320 60 0 0 {name=xpair}
C {lab_pin.sym} 220 60 0 0 {name=lab1 lab=inp}
C {lab_pin.sym} 220 80 0 0 {name=lab2 lab=inn}
C {lab_pin.sym} 220 100 0 0 {name=lab3 lab=outp}
C {lab_pin.sym} 420 60 0 1 {name=lab4 lab=outn}
C {lab_pin.sym} 420 80 0 1 {name=lab5 lab=tail}
C {lab_pin.sym} 420 100 0 1 {name=lab6 lab=vdd}
