* Solver settings of every loop bench, from the convergence study (doc/convergence.rst).
* chgtol stays at ngspice's default (1e-14 C) only because every clock node that switches at
* CLKD's edge carries about 5 fF of MIM capacitance. Without it the step crossed CLKD's edge and
* a retimed bit together (doc/failures.rst, Clock path), so keep the capacitors with this setting.
* A 2 ns step limit was clean too, but no cheaper over the 200-cycle dc runs at tt.
.option method=gear klu
.param print_step=0.5n max_step=1n
