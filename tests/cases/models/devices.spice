* devices of the made-up section: nfet_test is binned in length and width, pfet_other is never instantiated
.subckt  sky130_fd_pr__nfet_test  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ vshift = {chained + twice}
mtest  d g s b ntest_model l = {l} w = {w} nf = {nf}
.model ntest_model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-07
+ level = 54 vth0 = {0.5 + vshift}
.model ntest_model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 7e-07
+ level = 54 vth0 = 0.5
.model ntest_model.2 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 7e-07 wmax = 1e-06
+ level = 54 vth0 = 0.5
.model ntest_model.3 nmos
+ lmin = 1.8e-07 lmax = 5e-07 wmin = 3.9e-07 wmax = 1e-06
+ level = 54 vth0 = 0.5
.ends sky130_fd_pr__nfet_test
.subckt  sky130_fd_pr__pfet_other  d g s b
mother  d g s b pother_model l = {l} w = {w}
.model pother_model.0 pmos
+ lmin = 1.5e-07 lmax = 1e-06 wmin = 1e-06 wmax = 1e-05
+ level = 54 vth0 = {lonely}
.ends sky130_fd_pr__pfet_other
