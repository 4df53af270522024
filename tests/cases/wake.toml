# random data held through sleep; SLEEP released just after the second CLKB edge, then every word read back
kind = "wake"
seed = 12
release = 1
first_read = 5
prefix = "xdut.xcore"
