v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {type=subcircuit
format="@name @pinlist lacon_array_p_w7_l1p5_1x8_8"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=out dir=inout}
T {out} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=out1 dir=inout}
T {out1} -75 14 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
T {vdd} 75 -6 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 45 0 0 0.25 0.25 {}
