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
C {iopin.sym} 0 200 0 0 {name=pin_vss lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=MD1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=lab1 lab=outp}
C {lab_pin.sym} 220 0 0 0 {name=lab2 lab=vss}
C {lab_pin.sym} 260 30 0 1 {name=lab3 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=lab4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MA1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=lab5 lab=outp}
C {lab_pin.sym} 460 0 0 0 {name=lab6 lab=inp}
C {lab_pin.sym} 500 30 0 1 {name=lab7 lab=tail}
C {lab_pin.sym} 500 0 0 1 {name=lab8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=MB1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=lab9 lab=outn}
C {lab_pin.sym} 700 0 0 0 {name=lab10 lab=inn}
C {lab_pin.sym} 740 30 0 1 {name=lab11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=lab12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MB2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=lab13 lab=outn}
C {lab_pin.sym} 940 0 0 0 {name=lab14 lab=inn}
C {lab_pin.sym} 980 30 0 1 {name=lab15 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=lab16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 160 0 0 {name=MA2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=lab17 lab=outp}
C {lab_pin.sym} 220 160 0 0 {name=lab18 lab=inp}
C {lab_pin.sym} 260 190 0 1 {name=lab19 lab=tail}
C {lab_pin.sym} 260 160 0 1 {name=lab20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 160 0 0 {name=MA3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=lab21 lab=outp}
C {lab_pin.sym} 460 160 0 0 {name=lab22 lab=inp}
C {lab_pin.sym} 500 190 0 1 {name=lab23 lab=tail}
C {lab_pin.sym} 500 160 0 1 {name=lab24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 160 0 0 {name=MB3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=lab25 lab=outn}
C {lab_pin.sym} 700 160 0 0 {name=lab26 lab=inn}
C {lab_pin.sym} 740 190 0 1 {name=lab27 lab=tail}
C {lab_pin.sym} 740 160 0 1 {name=lab28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 160 0 0 {name=MB4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=lab29 lab=outn}
C {lab_pin.sym} 940 160 0 0 {name=lab30 lab=inn}
C {lab_pin.sym} 980 190 0 1 {name=lab31 lab=tail}
C {lab_pin.sym} 980 160 0 1 {name=lab32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 320 0 0 {name=MA4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=lab33 lab=outp}
C {lab_pin.sym} 220 320 0 0 {name=lab34 lab=inp}
C {lab_pin.sym} 260 350 0 1 {name=lab35 lab=tail}
C {lab_pin.sym} 260 320 0 1 {name=lab36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 320 0 0 {name=MD2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=lab37 lab=outp}
C {lab_pin.sym} 460 320 0 0 {name=lab38 lab=vss}
C {lab_pin.sym} 500 350 0 1 {name=lab39 lab=vss}
C {lab_pin.sym} 500 320 0 1 {name=lab40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 320 0 0 {name=MD3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=lab41 lab=outn}
C {lab_pin.sym} 700 320 0 0 {name=lab42 lab=vss}
C {lab_pin.sym} 740 350 0 1 {name=lab43 lab=vss}
C {lab_pin.sym} 740 320 0 1 {name=lab44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 320 0 0 {name=MB5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=lab45 lab=outn}
C {lab_pin.sym} 940 320 0 0 {name=lab46 lab=inn}
C {lab_pin.sym} 980 350 0 1 {name=lab47 lab=tail}
C {lab_pin.sym} 980 320 0 1 {name=lab48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 480 0 0 {name=MA5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=lab49 lab=outp}
C {lab_pin.sym} 220 480 0 0 {name=lab50 lab=inp}
C {lab_pin.sym} 260 510 0 1 {name=lab51 lab=tail}
C {lab_pin.sym} 260 480 0 1 {name=lab52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 480 0 0 {name=MA6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=lab53 lab=outp}
C {lab_pin.sym} 460 480 0 0 {name=lab54 lab=inp}
C {lab_pin.sym} 500 510 0 1 {name=lab55 lab=tail}
C {lab_pin.sym} 500 480 0 1 {name=lab56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 480 0 0 {name=MB6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=lab57 lab=outn}
C {lab_pin.sym} 700 480 0 0 {name=lab58 lab=inn}
C {lab_pin.sym} 740 510 0 1 {name=lab59 lab=tail}
C {lab_pin.sym} 740 480 0 1 {name=lab60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 480 0 0 {name=MB7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=lab61 lab=outn}
C {lab_pin.sym} 940 480 0 0 {name=lab62 lab=inn}
C {lab_pin.sym} 980 510 0 1 {name=lab63 lab=tail}
C {lab_pin.sym} 980 480 0 1 {name=lab64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 640 0 0 {name=MA7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 610 0 1 {name=lab65 lab=outp}
C {lab_pin.sym} 220 640 0 0 {name=lab66 lab=inp}
C {lab_pin.sym} 260 670 0 1 {name=lab67 lab=tail}
C {lab_pin.sym} 260 640 0 1 {name=lab68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 640 0 0 {name=MA8 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=lab69 lab=outp}
C {lab_pin.sym} 460 640 0 0 {name=lab70 lab=inp}
C {lab_pin.sym} 500 670 0 1 {name=lab71 lab=tail}
C {lab_pin.sym} 500 640 0 1 {name=lab72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 640 0 0 {name=MB8 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=lab73 lab=outn}
C {lab_pin.sym} 700 640 0 0 {name=lab74 lab=inn}
C {lab_pin.sym} 740 670 0 1 {name=lab75 lab=tail}
C {lab_pin.sym} 740 640 0 1 {name=lab76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 640 0 0 {name=MD4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=lab77 lab=outn}
C {lab_pin.sym} 940 640 0 0 {name=lab78 lab=vss}
C {lab_pin.sym} 980 670 0 1 {name=lab79 lab=vss}
C {lab_pin.sym} 980 640 0 1 {name=lab80 lab=vss}
