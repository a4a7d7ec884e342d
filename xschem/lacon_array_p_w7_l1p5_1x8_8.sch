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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=M6_1 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=lab1 lab=out}
C {lab_pin.sym} 220 0 0 0 {name=lab2 lab=out1}
C {lab_pin.sym} 260 -30 0 1 {name=lab3 lab=vdd}
C {lab_pin.sym} 260 0 0 1 {name=lab4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M6_2 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=lab5 lab=out}
C {lab_pin.sym} 460 0 0 0 {name=lab6 lab=out1}
C {lab_pin.sym} 500 -30 0 1 {name=lab7 lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=lab8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M6_3 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=lab9 lab=out}
C {lab_pin.sym} 700 0 0 0 {name=lab10 lab=out1}
C {lab_pin.sym} 740 -30 0 1 {name=lab11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=lab12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M6_4 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=lab13 lab=out}
C {lab_pin.sym} 940 0 0 0 {name=lab14 lab=out1}
C {lab_pin.sym} 980 -30 0 1 {name=lab15 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=lab16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 160 0 0 {name=M6_5 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 190 0 1 {name=lab17 lab=out}
C {lab_pin.sym} 220 160 0 0 {name=lab18 lab=out1}
C {lab_pin.sym} 260 130 0 1 {name=lab19 lab=vdd}
C {lab_pin.sym} 260 160 0 1 {name=lab20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 160 0 0 {name=M6_6 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=lab21 lab=out}
C {lab_pin.sym} 460 160 0 0 {name=lab22 lab=out1}
C {lab_pin.sym} 500 130 0 1 {name=lab23 lab=vdd}
C {lab_pin.sym} 500 160 0 1 {name=lab24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 160 0 0 {name=M6_7 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=lab25 lab=out}
C {lab_pin.sym} 700 160 0 0 {name=lab26 lab=out1}
C {lab_pin.sym} 740 130 0 1 {name=lab27 lab=vdd}
C {lab_pin.sym} 740 160 0 1 {name=lab28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 160 0 0 {name=M6_8 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=lab29 lab=out}
C {lab_pin.sym} 940 160 0 0 {name=lab30 lab=out1}
C {lab_pin.sym} 980 130 0 1 {name=lab31 lab=vdd}
C {lab_pin.sym} 980 160 0 1 {name=lab32 lab=vdd}
