# random data held through sleep
kind = "sleep"
seed = 11
prefix = "xdut"
