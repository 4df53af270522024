# checkerboard, inverse, address-in-data, and address-in-data written one byte a word, each word starting as its complement
kind = "patterns"
patterns = [1, 2, 3, 4]
prefix = "xdut.xcore"
