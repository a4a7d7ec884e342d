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
C {lacon_res_w0p35_sq30_s3.sym} 320 60 0 0 {name=xres}
C {lab_pin.sym} 220 60 0 0 {name=lab1 lab=a}
C {lab_pin.sym} 220 80 0 0 {name=lab2 lab=b}
C {lab_pin.sym} 420 60 0 1 {name=lab3 lab=vss}
