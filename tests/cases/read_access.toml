# the critical word, in the far row, read as 0x5555 and 0xAAAA, then as 0xFFFF and 0x0000, then as 0x5555 again with the write bitlines moving inside the read
kind = "read_access"
address = 15
other = 0
spare = 1
write_edge_delay_ns = 25.5
prefix = "xdut"
