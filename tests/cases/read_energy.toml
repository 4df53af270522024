# 12 reads of one word, then 12 random reads with the expected number of rising bitlines
kind = "read_energy"
seed = 7
repeats = 12
randoms = 12
tries = 200000
prefix = "xdut.xcore"
