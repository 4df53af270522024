# checkerboard, inverse, address-in-data, and address-in-data written one byte a word, each word starting as its complement; both clocks in phase
kind = "patterns"
patterns = [1, 2, 3, 4]
clkb_delay_ns = 0
prefix = "xdut.xcore"
