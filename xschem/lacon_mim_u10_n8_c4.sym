v {xschem version=3.4.7 file_version=1.2
* written by lacon.xschem
}
G {}
K {type=subcircuit
format="@name @pinlist lacon_mim_u10_n8_c4"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=top dir=inout}
T {top} -75 -6 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=bottom dir=inout}
T {bottom} 75 -6 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 25 0 0 0.25 0.25 {}
