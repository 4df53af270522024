# random data held through sleep; SLEEP released just after the first CLKB edge, then every word read back
kind = "wake"
seed = 12
release = 0
first_read = 4
prefix = "xdut.xcore"
