# all ones in the last word and all zeros beside it, so every bitline moves both ways
kind = "read_access"
address = 15
word = 0xFFFF
prefix = "xdut"
