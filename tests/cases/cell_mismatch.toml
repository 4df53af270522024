# critical word written and read back both ways
kind = "write_read"
address = 15
word = 0x5A5A
prefix = "xdut"
