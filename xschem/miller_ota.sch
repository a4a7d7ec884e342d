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
C {iopin.sym} 0 80 0 0 {name=pin_out lab=out}
C {iopin.sym} 0 120 0 0 {name=pin_ib lab=ib}
C {iopin.sym} 0 160 0 0 {name=pin_vdd lab=vdd}
C {iopin.sym} 0 200 0 0 {name=pin_vss lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=PMD1 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=lab1 lab=out1}
C {lab_pin.sym} 220 0 0 0 {name=lab2 lab=vss}
C {lab_pin.sym} 260 30 0 1 {name=lab3 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=lab4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=PMA1 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=lab5 lab=out1}
C {lab_pin.sym} 460 0 0 0 {name=lab6 lab=inp}
C {lab_pin.sym} 500 30 0 1 {name=lab7 lab=tail}
C {lab_pin.sym} 500 0 0 1 {name=lab8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=PMB1 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=lab9 lab=x1}
C {lab_pin.sym} 700 0 0 0 {name=lab10 lab=inn}
C {lab_pin.sym} 740 30 0 1 {name=lab11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=lab12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=PMB2 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=lab13 lab=x1}
C {lab_pin.sym} 940 0 0 0 {name=lab14 lab=inn}
C {lab_pin.sym} 980 30 0 1 {name=lab15 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=lab16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 160 0 0 {name=PMA2 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=lab17 lab=out1}
C {lab_pin.sym} 220 160 0 0 {name=lab18 lab=inp}
C {lab_pin.sym} 260 190 0 1 {name=lab19 lab=tail}
C {lab_pin.sym} 260 160 0 1 {name=lab20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 160 0 0 {name=PMD2 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=lab21 lab=out1}
C {lab_pin.sym} 460 160 0 0 {name=lab22 lab=vss}
C {lab_pin.sym} 500 190 0 1 {name=lab23 lab=vss}
C {lab_pin.sym} 500 160 0 1 {name=lab24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 160 0 0 {name=PMD3 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=lab25 lab=x1}
C {lab_pin.sym} 700 160 0 0 {name=lab26 lab=vss}
C {lab_pin.sym} 740 190 0 1 {name=lab27 lab=vss}
C {lab_pin.sym} 740 160 0 1 {name=lab28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 160 0 0 {name=PMB3 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=lab29 lab=x1}
C {lab_pin.sym} 940 160 0 0 {name=lab30 lab=inn}
C {lab_pin.sym} 980 190 0 1 {name=lab31 lab=tail}
C {lab_pin.sym} 980 160 0 1 {name=lab32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 320 0 0 {name=PMA3 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=lab33 lab=out1}
C {lab_pin.sym} 220 320 0 0 {name=lab34 lab=inp}
C {lab_pin.sym} 260 350 0 1 {name=lab35 lab=tail}
C {lab_pin.sym} 260 320 0 1 {name=lab36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 320 0 0 {name=PMA4 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=lab37 lab=out1}
C {lab_pin.sym} 460 320 0 0 {name=lab38 lab=inp}
C {lab_pin.sym} 500 350 0 1 {name=lab39 lab=tail}
C {lab_pin.sym} 500 320 0 1 {name=lab40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 320 0 0 {name=PMB4 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=lab41 lab=x1}
C {lab_pin.sym} 700 320 0 0 {name=lab42 lab=inn}
C {lab_pin.sym} 740 350 0 1 {name=lab43 lab=tail}
C {lab_pin.sym} 740 320 0 1 {name=lab44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 320 0 0 {name=PMD4 W=3 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=lab45 lab=x1}
C {lab_pin.sym} 940 320 0 0 {name=lab46 lab=vss}
C {lab_pin.sym} 980 350 0 1 {name=lab47 lab=vss}
C {lab_pin.sym} 980 320 0 1 {name=lab48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 480 0 0 {name=M3D_1 W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 510 0 1 {name=lab49 lab=out1}
C {lab_pin.sym} 220 480 0 0 {name=lab50 lab=vdd}
C {lab_pin.sym} 260 450 0 1 {name=lab51 lab=vdd}
C {lab_pin.sym} 260 480 0 1 {name=lab52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 480 0 0 {name=M4_1 W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 510 0 1 {name=lab53 lab=out1}
C {lab_pin.sym} 460 480 0 0 {name=lab54 lab=x1}
C {lab_pin.sym} 500 450 0 1 {name=lab55 lab=vdd}
C {lab_pin.sym} 500 480 0 1 {name=lab56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 480 0 0 {name=M3_1 W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=lab57 lab=x1}
C {lab_pin.sym} 700 480 0 0 {name=lab58 lab=x1}
C {lab_pin.sym} 740 450 0 1 {name=lab59 lab=vdd}
C {lab_pin.sym} 740 480 0 1 {name=lab60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 480 0 0 {name=M3_2 W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=lab61 lab=x1}
C {lab_pin.sym} 940 480 0 0 {name=lab62 lab=x1}
C {lab_pin.sym} 980 450 0 1 {name=lab63 lab=vdd}
C {lab_pin.sym} 980 480 0 1 {name=lab64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 640 0 0 {name=M4_2 W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=lab65 lab=out1}
C {lab_pin.sym} 220 640 0 0 {name=lab66 lab=x1}
C {lab_pin.sym} 260 610 0 1 {name=lab67 lab=vdd}
C {lab_pin.sym} 260 640 0 1 {name=lab68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 640 0 0 {name=M4_3 W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=lab69 lab=out1}
C {lab_pin.sym} 460 640 0 0 {name=lab70 lab=x1}
C {lab_pin.sym} 500 610 0 1 {name=lab71 lab=vdd}
C {lab_pin.sym} 500 640 0 1 {name=lab72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 640 0 0 {name=M3_3 W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=lab73 lab=x1}
C {lab_pin.sym} 700 640 0 0 {name=lab74 lab=x1}
C {lab_pin.sym} 740 610 0 1 {name=lab75 lab=vdd}
C {lab_pin.sym} 740 640 0 1 {name=lab76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 640 0 0 {name=M3D_2 W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=lab77 lab=x1}
C {lab_pin.sym} 940 640 0 0 {name=lab78 lab=vdd}
C {lab_pin.sym} 980 610 0 1 {name=lab79 lab=vdd}
C {lab_pin.sym} 980 640 0 1 {name=lab80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 800 0 0 {name=M6_1 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 830 0 1 {name=lab81 lab=out}
C {lab_pin.sym} 220 800 0 0 {name=lab82 lab=out1}
C {lab_pin.sym} 260 770 0 1 {name=lab83 lab=vdd}
C {lab_pin.sym} 260 800 0 1 {name=lab84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 800 0 0 {name=M6_2 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 830 0 1 {name=lab85 lab=out}
C {lab_pin.sym} 460 800 0 0 {name=lab86 lab=out1}
C {lab_pin.sym} 500 770 0 1 {name=lab87 lab=vdd}
C {lab_pin.sym} 500 800 0 1 {name=lab88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=M6_3 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=lab89 lab=out}
C {lab_pin.sym} 700 800 0 0 {name=lab90 lab=out1}
C {lab_pin.sym} 740 770 0 1 {name=lab91 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=lab92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 800 0 0 {name=M6_4 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=lab93 lab=out}
C {lab_pin.sym} 940 800 0 0 {name=lab94 lab=out1}
C {lab_pin.sym} 980 770 0 1 {name=lab95 lab=vdd}
C {lab_pin.sym} 980 800 0 1 {name=lab96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 960 0 0 {name=M6_5 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 990 0 1 {name=lab97 lab=out}
C {lab_pin.sym} 220 960 0 0 {name=lab98 lab=out1}
C {lab_pin.sym} 260 930 0 1 {name=lab99 lab=vdd}
C {lab_pin.sym} 260 960 0 1 {name=lab100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 960 0 0 {name=M6_6 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 990 0 1 {name=lab101 lab=out}
C {lab_pin.sym} 460 960 0 0 {name=lab102 lab=out1}
C {lab_pin.sym} 500 930 0 1 {name=lab103 lab=vdd}
C {lab_pin.sym} 500 960 0 1 {name=lab104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 960 0 0 {name=M6_7 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=lab105 lab=out}
C {lab_pin.sym} 700 960 0 0 {name=lab106 lab=out1}
C {lab_pin.sym} 740 930 0 1 {name=lab107 lab=vdd}
C {lab_pin.sym} 740 960 0 1 {name=lab108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 960 0 0 {name=M6_8 W=7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 990 0 1 {name=lab109 lab=out}
C {lab_pin.sym} 940 960 0 0 {name=lab110 lab=out1}
C {lab_pin.sym} 980 930 0 1 {name=lab111 lab=vdd}
C {lab_pin.sym} 980 960 0 1 {name=lab112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1120 0 0 {name=M8D_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1090 0 1 {name=lab113 lab=tail}
C {lab_pin.sym} 220 1120 0 0 {name=lab114 lab=vss}
C {lab_pin.sym} 260 1150 0 1 {name=lab115 lab=vss}
C {lab_pin.sym} 260 1120 0 1 {name=lab116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1120 0 0 {name=M5_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1090 0 1 {name=lab117 lab=tail}
C {lab_pin.sym} 460 1120 0 0 {name=lab118 lab=ib}
C {lab_pin.sym} 500 1150 0 1 {name=lab119 lab=vss}
C {lab_pin.sym} 500 1120 0 1 {name=lab120 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1120 0 0 {name=M7_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1090 0 1 {name=lab121 lab=out}
C {lab_pin.sym} 700 1120 0 0 {name=lab122 lab=ib}
C {lab_pin.sym} 740 1150 0 1 {name=lab123 lab=vss}
C {lab_pin.sym} 740 1120 0 1 {name=lab124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1120 0 0 {name=M7_2 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1090 0 1 {name=lab125 lab=out}
C {lab_pin.sym} 940 1120 0 0 {name=lab126 lab=ib}
C {lab_pin.sym} 980 1150 0 1 {name=lab127 lab=vss}
C {lab_pin.sym} 980 1120 0 1 {name=lab128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1280 0 0 {name=M7_3 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1250 0 1 {name=lab129 lab=out}
C {lab_pin.sym} 220 1280 0 0 {name=lab130 lab=ib}
C {lab_pin.sym} 260 1310 0 1 {name=lab131 lab=vss}
C {lab_pin.sym} 260 1280 0 1 {name=lab132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1280 0 0 {name=M8D_2 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1250 0 1 {name=lab133 lab=ib}
C {lab_pin.sym} 460 1280 0 0 {name=lab134 lab=vss}
C {lab_pin.sym} 500 1310 0 1 {name=lab135 lab=out}
C {lab_pin.sym} 500 1280 0 1 {name=lab136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1280 0 0 {name=M8_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1250 0 1 {name=lab137 lab=ib}
C {lab_pin.sym} 700 1280 0 0 {name=lab138 lab=ib}
C {lab_pin.sym} 740 1310 0 1 {name=lab139 lab=vss}
C {lab_pin.sym} 740 1280 0 1 {name=lab140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1280 0 0 {name=M7_4 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=lab141 lab=out}
C {lab_pin.sym} 940 1280 0 0 {name=lab142 lab=ib}
C {lab_pin.sym} 980 1310 0 1 {name=lab143 lab=vss}
C {lab_pin.sym} 980 1280 0 1 {name=lab144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1440 0 0 {name=M7_5 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=lab145 lab=out}
C {lab_pin.sym} 220 1440 0 0 {name=lab146 lab=ib}
C {lab_pin.sym} 260 1470 0 1 {name=lab147 lab=vss}
C {lab_pin.sym} 260 1440 0 1 {name=lab148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1440 0 0 {name=M7_6 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=lab149 lab=out}
C {lab_pin.sym} 460 1440 0 0 {name=lab150 lab=ib}
C {lab_pin.sym} 500 1470 0 1 {name=lab151 lab=vss}
C {lab_pin.sym} 500 1440 0 1 {name=lab152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1440 0 0 {name=M7_7 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=lab153 lab=out}
C {lab_pin.sym} 700 1440 0 0 {name=lab154 lab=ib}
C {lab_pin.sym} 740 1470 0 1 {name=lab155 lab=vss}
C {lab_pin.sym} 740 1440 0 1 {name=lab156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1440 0 0 {name=M5_2 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=lab157 lab=tail}
C {lab_pin.sym} 940 1440 0 0 {name=lab158 lab=ib}
C {lab_pin.sym} 980 1470 0 1 {name=lab159 lab=vss}
C {lab_pin.sym} 980 1440 0 1 {name=lab160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1600 0 0 {name=M8D_3 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1570 0 1 {name=lab161 lab=tail}
C {lab_pin.sym} 220 1600 0 0 {name=lab162 lab=vss}
C {lab_pin.sym} 260 1630 0 1 {name=lab163 lab=vss}
C {lab_pin.sym} 260 1600 0 1 {name=lab164 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 480 1600 0 0 {name=RZ1 L=13.395 mult=1 model=res_xhigh_po_1p41 spiceprefix=X}
C {lab_pin.sym} 480 1630 0 0 {name=lab165 lab=out1}
C {lab_pin.sym} 480 1570 0 0 {name=lab166 lab=mid}
C {lab_pin.sym} 460 1600 0 0 {name=lab167 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1600 0 0 {name=CC1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=lab168 lab=mid}
C {lab_pin.sym} 720 1630 0 0 {name=lab169 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1600 0 0 {name=CC2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 1570 0 0 {name=lab170 lab=mid}
C {lab_pin.sym} 960 1630 0 0 {name=lab171 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1760 0 0 {name=CC3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 1730 0 0 {name=lab172 lab=mid}
C {lab_pin.sym} 240 1790 0 0 {name=lab173 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1760 0 0 {name=CC4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 1730 0 0 {name=lab174 lab=mid}
C {lab_pin.sym} 480 1790 0 0 {name=lab175 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1760 0 0 {name=CC5 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=lab176 lab=mid}
C {lab_pin.sym} 720 1790 0 0 {name=lab177 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1760 0 0 {name=CC6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 1730 0 0 {name=lab178 lab=mid}
C {lab_pin.sym} 960 1790 0 0 {name=lab179 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1920 0 0 {name=CC7 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 1890 0 0 {name=lab180 lab=mid}
C {lab_pin.sym} 240 1950 0 0 {name=lab181 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1920 0 0 {name=CC8 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 1890 0 0 {name=lab182 lab=mid}
C {lab_pin.sym} 480 1950 0 0 {name=lab183 lab=out}
