# A small sizing for the reader's tests
cell = "small"

[device.d1]
kind = "diode_pw2nd_05v5"
w = 4.0
l = 5.0

[device.cm]
kind = "cap_mim_m3_1"
w = 5.0
l = 5.0

[device.mn1]
kind = "nfet_g5v0d10v5"
w = 0.42
l = 4.0
