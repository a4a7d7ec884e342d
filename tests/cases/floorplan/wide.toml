# written for the floorplan's tests: the chosen record with more fingers in the pair (8 a side),
# the load (4 a side) and M6 (12), so that every band grows

ib_ua = 1

[pair]
model = "nfet_01v8_lvt"
w = 3
l = 4
fingers = 8

[load]
model = "pfet_01v8_lvt"
w = 5
l = 4
fingers = 4

[tail]
model = "nfet_01v8_lvt"
w = 1
l = 2
fingers = 2

[bias]
model = "nfet_01v8_lvt"
w = 1
l = 2
fingers = 1

[cs]
model = "pfet_01v8_lvt"
w = 5
l = 1.5
fingers = 12

[sink]
model = "nfet_01v8_lvt"
w = 1
l = 2
fingers = 7

[cc]
unit_um = 10
units = 7

[rz]
w_um = 1.41
squares = 9.5
segments = 1
