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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M8D_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=lab1 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=lab2 lab=vss}
C {lab_pin.sym} 260 30 0 1 {name=lab3 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=lab4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M5_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=lab5 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=lab6 lab=ib}
C {lab_pin.sym} 500 30 0 1 {name=lab7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=lab8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M7_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=lab9 lab=out}
C {lab_pin.sym} 700 0 0 0 {name=lab10 lab=ib}
C {lab_pin.sym} 740 30 0 1 {name=lab11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=lab12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=M7_2 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=lab13 lab=out}
C {lab_pin.sym} 940 0 0 0 {name=lab14 lab=ib}
C {lab_pin.sym} 980 30 0 1 {name=lab15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=lab16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 160 0 0 {name=M7_3 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=lab17 lab=out}
C {lab_pin.sym} 220 160 0 0 {name=lab18 lab=ib}
C {lab_pin.sym} 260 190 0 1 {name=lab19 lab=vss}
C {lab_pin.sym} 260 160 0 1 {name=lab20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 160 0 0 {name=M8D_2 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=lab21 lab=ib}
C {lab_pin.sym} 460 160 0 0 {name=lab22 lab=vss}
C {lab_pin.sym} 500 190 0 1 {name=lab23 lab=out}
C {lab_pin.sym} 500 160 0 1 {name=lab24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 160 0 0 {name=M8_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=lab25 lab=ib}
C {lab_pin.sym} 700 160 0 0 {name=lab26 lab=ib}
C {lab_pin.sym} 740 190 0 1 {name=lab27 lab=vss}
C {lab_pin.sym} 740 160 0 1 {name=lab28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 160 0 0 {name=M7_4 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=lab29 lab=out}
C {lab_pin.sym} 940 160 0 0 {name=lab30 lab=ib}
C {lab_pin.sym} 980 190 0 1 {name=lab31 lab=vss}
C {lab_pin.sym} 980 160 0 1 {name=lab32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 320 0 0 {name=M7_5 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=lab33 lab=out}
C {lab_pin.sym} 220 320 0 0 {name=lab34 lab=ib}
C {lab_pin.sym} 260 350 0 1 {name=lab35 lab=vss}
C {lab_pin.sym} 260 320 0 1 {name=lab36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 320 0 0 {name=M7_6 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=lab37 lab=out}
C {lab_pin.sym} 460 320 0 0 {name=lab38 lab=ib}
C {lab_pin.sym} 500 350 0 1 {name=lab39 lab=vss}
C {lab_pin.sym} 500 320 0 1 {name=lab40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 320 0 0 {name=M7_7 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=lab41 lab=out}
C {lab_pin.sym} 700 320 0 0 {name=lab42 lab=ib}
C {lab_pin.sym} 740 350 0 1 {name=lab43 lab=vss}
C {lab_pin.sym} 740 320 0 1 {name=lab44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 320 0 0 {name=M5_2 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=lab45 lab=tail}
C {lab_pin.sym} 940 320 0 0 {name=lab46 lab=ib}
C {lab_pin.sym} 980 350 0 1 {name=lab47 lab=vss}
C {lab_pin.sym} 980 320 0 1 {name=lab48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 480 0 0 {name=M8D_3 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=lab49 lab=tail}
C {lab_pin.sym} 220 480 0 0 {name=lab50 lab=vss}
C {lab_pin.sym} 260 510 0 1 {name=lab51 lab=vss}
C {lab_pin.sym} 260 480 0 1 {name=lab52 lab=vss}
