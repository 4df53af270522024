# critical word written and read back both ways, with a second row written between on the same high predecode line; both clocks in phase
kind = "write_read"
address = 15
other = 14
spare = 13
word = 0x5A5A
clkb_delay_ns = 0
prefix = "xdut"
