* Solver settings of every loop bench, from the convergence study (doc/convergence.rst).
* The retime flops' storage nodes hold about 13 fC, more than the default chgtol of 1e-14 C, so
* the step control follows their clock edges without a tighter chgtol. This is the cheapest
* setting that agreed with the reference at both corners and inputs of the study.
.option method=gear klu chgtol=1e-14
.param print_step=2n max_step=2n
