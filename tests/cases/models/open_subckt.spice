* a subcircuit that never ends: the cut must refuse the file
.subckt  sky130_fd_pr__nfet_test  d g s b
mtest  d g s b ntest_model l = {l} w = {w}
