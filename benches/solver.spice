* Solver settings of every loop bench, from the convergence study (doc/convergence.rst).
* The retime flops' storage nodes hold more than 10 fC, yet at the default chgtol the step still
* crossed CLKD's edge together with a retimed bit in the dc bench's 200 cycles. chgtol 1e-15
* agreed with the reference and was clean there, 1.3 times cheaper than 1e-16.
.option method=gear klu chgtol=1e-15
.param print_step=0.5n max_step=1n
