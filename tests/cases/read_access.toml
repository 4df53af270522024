# the critical word, in the far row, read as 0x5555 and 0xAAAA and then as 0xFFFF and 0x0000
kind = "read_access"
address = 15
other = 0
prefix = "xdut"
