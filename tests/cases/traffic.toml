# random writes and reads on both ports, 32 cycles
kind = "traffic"
seed = 20261223
cycles = 32
prefix = "xdut.xcore"
