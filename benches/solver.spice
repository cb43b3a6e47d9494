* Solver settings of every loop bench, from the convergence study (doc/convergence.rst).
* The kit's flip-flops hold less charge than the default chgtol of 1e-14 C, so with it the
* step control can step over the delayed clock's edge and store a code that no comparator gave.
.option method=gear klu chgtol=1e-16
.param print_step=0.5n max_step=1n
