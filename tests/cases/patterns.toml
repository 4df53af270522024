# checkerboard, inverse and address-in-data, each word starting as its complement
kind = "patterns"
patterns = [1, 2, 3]
prefix = "xdut.xcore"
