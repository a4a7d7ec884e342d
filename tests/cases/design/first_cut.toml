# first-cut op-amp for tests, typed in from a schematic exploration
ib_ua = 1

[pair]
model = "nfet_01v8_lvt"
w = 5
l = 4
fingers = 2

[load]
model = "pfet_01v8_lvt"
w = 3
l = 4
fingers = 10

[tail]
model = "nfet_01v8_lvt"
w = 5
l = 4
fingers = 3

[bias]
model = "nfet_01v8_lvt"
w = 5
l = 4
fingers = 1

[cs]
model = "pfet_01v8_lvt"
w = 3
l = 4
fingers = 40

[sink]
model = "nfet_01v8_lvt"
w = 5
l = 4
fingers = 8

[cc]
unit_um = 10
units = 13

[rz]
w_um = 1.41
squares = 12.5
segments = 1
