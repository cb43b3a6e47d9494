Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulations of the cell's own bench at the corner named.

Loop coefficients
-----------------

* **Optimal set of the reference example reads S = 1.047, not 1.00.** Our exact sampled-data
  NTF puts the SNR and MSA boundaries of the paper's optimal third-order set at 1.05 while the
  maximally flat set reproduces to 0.005. No modelling choice that keeps the flat set right was
  found. The test stays in as a listed miss (``tests/test_sfigure.py``).
* **A first guess with d = 1 was unstable.** With only Ts/10 of delay the direct path needs
  d of about 0.4; the search bounds d to 1.2 and finds 0.405.
* **The in-band noise went wrong on a defective NTF matrix.** Evaluating NTF(z) from an
  eigendecomposition lost six digits on NTF = (1 - 1/z)^2, whose poles are a double root
  at zero. The NTF is now evaluated by solving (zI - A) x = b at each point.

Op-amps, integrators, bias and reference
----------------------------------------

* **Output common mode 31 to 39 mV off at slow and fast.** Weak-inversion PMOS mirrors and a
  CMFB that controlled only a quarter of the load. Fix: L = 4 PMOS loads, half fixed and half
  driven by the CMFB.
* **CMFB tail starved at slow** (VCM of 0.81 V plus the lvt source-gate drop). Fix: a wider
  CMFB pair at L = 0.35.
* **Wrong stable state with both outputs at VDD** when the input common mode was pulled up.
  The fixed load could sink all of a starved pair's current. Fix: fixed share cut to 50 %.
  Power-up from 1 us and 100 us ramps, and with no VREF, now comes up right.
* **Second integrator's CM loop not minimum phase at slow.** A positive CM path through C2, R2
  and the tail's output resistance. Fix: the tail on its own L = 8 diode.
* **CM phase margin of 42 to 55 degrees.** The CMFB diode node's pole sat near 30 MHz. Fix: a
  smaller diode and mirror, and the input pair grown to 560 um2 to keep the offset.
* **Op-amp offset 0.96 mV sigma** with a 460 um2 pair. Fix: 560 um2 gives 0.57 mV (40 samples).
* **Bias current spread 22 to 55 uA over corners** in a strong-inversion constant-gm core. Fix:
  a weak-inversion core.
* **Start-up device leaked 4 uA in normal operation.** Fix: its release device made four times
  wider.
* **iref amplifier could not reach the pass device's gate at fast.** Fix: an NMOS driver from
  ground into a cascoded PMOS diode.
* **VREF forced 4.8 mV off at fast.** Fix: regular-Vt driver and amplifier pair with its bulk at
  VDD, now within 0.8 mV.
* **Regular-Vt iref mirrors left no headroom at slow.** Fix: lvt mirrors.
* **Reset cleared the integrators with a 2.3 us time constant at slow.** Fix: lvt transmission
  gates, about 0.2 us. RST must be held for at least 1 us.
* **First op-amp DC gain of 45 to 47 dB at ff, 85 C and 1.62 V** (first-stage drain at 0.17 V).
  Fix: a wider second stage, now 51.3 dB.
* **Second op-amp tail margin of 94 mV at ss, -40 C with low R and C.** Fix: a wider pair and
  tail, now 162 mV.

DACs
----

* **Reference mirror gain error of about 2 %.** The diode's drain sat at 0.8 V against unit
  drains near 0.4 V. Fix: five resistor units of level shift above the diode.
* **Unit sigma stuck at 0.133 %.** The kit models L up to 20 um only. Fix: two L = 12 devices
  in series per unit, 0.11 %.
* **IRET at 0.33 to 0.4 V at slow** with regular-Vt PMOS return sources. Fix: lvt stacks, now
  0.59 V.
* **Unit drains 35 mV below the switch-rail replica.** The replica ran at V_DS 0.76 V against
  0.3 V in the switches. Fix: two resistor units in the replica's drain.
* **Replica lost 1.8 uA at fast** through leaking lvt NAND PMOS. Fix: regular-Vt NAND PMOS.
* **Switch rail drooped 93 mV for 33 ns on a full-scale step.** Fix: smaller switches and
  NANDs, 2 pF of decoupling and a 1.8 pF bypass.
* **Unit margin of 86 mV at ff, 85 C and 1.62 V.** Fix: replica resistor from 3 to 3.25 units.
* **ELD DAC return sources 3 uA off the units' mean** after scaling the units to 0.4 I_u by
  width. Narrow devices of another width do not ratio. Fix: diode, units and return sources
  all made of identical 2 um fingers; the summing node now moves 0.4 mV.

Whole loop
----------

* **The loop ran away after the reset was released at 2 us.** The first integrator saturated
  with the code at full scale because the main DAC sank no current yet: its switch-gate rail
  follows the return sources' gate node (IRET), about 36 pF charged by I_u, and the unit gate
  node (24 pF), so the DAC is biased only 5 to 6 us after the supply ramp. Fix: the testbenches
  start the clock at 6.75 us and release RST at 7 us, and the datasheet asks for RST to be held
  for 7 us after power-up.
* **Rare all-ones codes in the loop runs** (a code of 7 with the quantizer input near zero,
  then a full-scale kick). The comparators had decided right; ngspice had taken a 1 ns step
  across the delayed clock's edge and the retime flops settled into a state that their inputs
  never had. A run with a 0.2 ns step limit or with trtol = 1 or 3 showed none in the same
  window. Fix: the loop testbenches run with trtol = 3, which doubles their CPU time. This is
  not enough: the 30 offset samples still show isolated codes of 7 in an idle 3/4 pattern.
  The step control is blind to the flops' internal charges, which are below ngspice's default
  chgtol of 1e-14 C. With chgtol = 1e-16 the same window ran clean at about three times the
  CPU time of the default; the loop benches do not use it yet, so the loop rows carry these
  events.
* **Summing node time constant of 1.12 ns** with a 4.05 kOhm node (ELD units of 0.4 I_u). The
  seven comparators, with their kickback dummies, load each side with about 200 fF. Fix: ELD
  units of 2/3 I_u and a 2.43 kOhm node, 0.64 ns.
