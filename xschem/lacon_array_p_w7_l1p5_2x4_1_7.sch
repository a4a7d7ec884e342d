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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MDUMMY_1 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=lab1 lab=du}
C {lab_pin.sym} 220 0 0 0 {name=lab2 lab=vdd}
C {lab_pin.sym} 260 -30 0 1 {name=lab3 lab=vdd}
C {lab_pin.sym} 260 0 0 1 {name=lab4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MU_1 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=lab5 lab=du}
C {lab_pin.sym} 460 0 0 0 {name=lab6 lab=g}
C {lab_pin.sym} 500 -30 0 1 {name=lab7 lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=lab8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MR_1 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=lab9 lab=dr}
C {lab_pin.sym} 700 0 0 0 {name=lab10 lab=g}
C {lab_pin.sym} 740 -30 0 1 {name=lab11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=lab12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MR_2 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=lab13 lab=dr}
C {lab_pin.sym} 940 0 0 0 {name=lab14 lab=g}
C {lab_pin.sym} 980 -30 0 1 {name=lab15 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=lab16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 160 0 0 {name=MR_3 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 190 0 1 {name=lab17 lab=dr}
C {lab_pin.sym} 220 160 0 0 {name=lab18 lab=g}
C {lab_pin.sym} 260 130 0 1 {name=lab19 lab=vdd}
C {lab_pin.sym} 260 160 0 1 {name=lab20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 160 0 0 {name=MDUMMY_2 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=lab21 lab=dr}
C {lab_pin.sym} 460 160 0 0 {name=lab22 lab=vdd}
C {lab_pin.sym} 500 130 0 1 {name=lab23 lab=vdd}
C {lab_pin.sym} 500 160 0 1 {name=lab24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 160 0 0 {name=MDUMMY_3 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=lab25 lab=dr}
C {lab_pin.sym} 700 160 0 0 {name=lab26 lab=vdd}
C {lab_pin.sym} 740 130 0 1 {name=lab27 lab=vdd}
C {lab_pin.sym} 740 160 0 1 {name=lab28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 160 0 0 {name=MR_4 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=lab29 lab=dr}
C {lab_pin.sym} 940 160 0 0 {name=lab30 lab=g}
C {lab_pin.sym} 980 130 0 1 {name=lab31 lab=vdd}
C {lab_pin.sym} 980 160 0 1 {name=lab32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 320 0 0 {name=MR_5 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 350 0 1 {name=lab33 lab=dr}
C {lab_pin.sym} 220 320 0 0 {name=lab34 lab=g}
C {lab_pin.sym} 260 290 0 1 {name=lab35 lab=vdd}
C {lab_pin.sym} 260 320 0 1 {name=lab36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 320 0 0 {name=MR_6 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 350 0 1 {name=lab37 lab=dr}
C {lab_pin.sym} 460 320 0 0 {name=lab38 lab=g}
C {lab_pin.sym} 500 290 0 1 {name=lab39 lab=vdd}
C {lab_pin.sym} 500 320 0 1 {name=lab40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 320 0 0 {name=MR_7 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=lab41 lab=dr}
C {lab_pin.sym} 700 320 0 0 {name=lab42 lab=g}
C {lab_pin.sym} 740 290 0 1 {name=lab43 lab=vdd}
C {lab_pin.sym} 740 320 0 1 {name=lab44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 320 0 0 {name=MDUMMY_4 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 350 0 1 {name=lab45 lab=dr}
C {lab_pin.sym} 940 320 0 0 {name=lab46 lab=vdd}
C {lab_pin.sym} 980 290 0 1 {name=lab47 lab=vdd}
C {lab_pin.sym} 980 320 0 1 {name=lab48 lab=vdd}
