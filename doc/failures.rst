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

* **CMFB tail margin of 81 mV at ss, -40 C and 1.62 V with low resistors and capacitors**
  (both op-amps, headroom bench at that crossing; 123 mV at slow once VCM sat where it should).
  The tail was mirrored from BP, whose V_DSAT is 0.19 V there, and low R raises the bias current
  by about 17 %. Fix: the tail on BT at W = 120, L = 8 (V_DSAT 0.16 V) and a CMFB pair of W = 80,
  now 147 mV there and 184 mV at slow.
* **CMFB pair just out of saturation at ff, 85 C and 1.62 V** (its drain 0.07 V below its source
  against a V_DSAT of 0.10 V). The loop still regulates, with 14 MHz of common-mode GBW and 68
  degrees. Doubling the CMFB mirror put the pair back in saturation but took the common-mode
  phase margin to 45.6 degrees at ss with low passives, so it was not kept. Left as it is.
* **The op-amp's 30-sample offset sigma moved from 0.77 to 0.89 mV when the sheet was redrawn.**
  The mismatch draws follow the netlist's device order. The redrawn sheets keep the old order.
* **A second operating point with both op-amps' outputs near ground at ff and 85 C.** After a
  supply ramp of 30 us or longer (at 1.62, 1.80 and 1.98 V), or 1 us of -1.5 of full scale from
  normal running, both integrators' outputs sat at 0.03 V, VCM at 0.54 V and T at code 4, and
  neither the clock nor RST freed the loop. The CMFB sense pair's gates, the sensed output common
  mode and VCM, lay below its tail, so both PMOS devices were in triode above their NMOS diode
  loads at about 0.88 V and split the tail evenly. CMC then sat below its running value, M5 and
  M6 could not pull the first-stage drains down, and the output devices held both outputs at
  ground. Through the summer's resistors the low outputs pulled VCM down with them, and VCM was
  the reference of both CMFB loops and, through the input driver, the input common mode, so the
  state held itself. On a slow ramp the outputs fell while VDD was near 1 V, where VDD/2 lies
  below the pair's input range. The loop benches ramped the supply in 200 ns and none ran an
  overload, so none saw it. Fix: the op-amps take their common-mode reference (CMREF) from a
  second divider in the bias cell, 39 kOhm a side, which only their sense pairs' gates load. With
  the outputs low, the reference side of the pair then stays off and the whole CMFB tail goes into
  CMC. The ten new devices come ahead of the op-amps in every netlist, so every mismatch sample
  after the bias cell draws afresh (the first op-amp's 30-sample offset sigma went from 0.77 to
  0.66 mV). Covered by the rows of signoff/recovery.toml (a 100 us ramp at tt, slow, fast and at
  fast with 1.62 V, and 1.5 of full scale at fast) and by ``make recovery`` (doc/recovery.rst).

Quantizer
---------

* **The ladder's top current source had no headroom.** A regular-Vt PMOS diode of W/L = 2/4 at
  7.1 uA needs 1.4 V at tt and 1.6 V at slow, which left the iref cascode that draws from it in
  triode (margin -222 mV at tt, -259 mV at slow). The shortfall flowed out of VCM, which sat
  about 22 mV low in the typical tone, and shrank the upper thresholds by 6 to 8.5 %. The bottom
  NMOS of W/L = 1/4 also lost its margin at ff, 85 C and 1.62 V. Fix: lvt PMOS of W/L = 16/4 and
  NMOS of 8/4; the cascode now keeps 345 mV at slow and VCM is within 0.8 mV of VDD/2.
* **The headroom bench could not see it**, because it loaded ILADP with an lvt diode. Fix: the
  real ladder as the load, with the cascode margin and the string's centre as own rows.
* **The comparator offset bench took over 40 s a sample** (100 cycles at a 50 ps step). Fix: a
  12-step bisection on the first decision of a 15 ns run, altering the input sources so that
  the sample keeps its draw. A 0.5 ns step limit read a -11.3 mV offset 0.7 mV large; 50 ps and
  20 ps agree within 0.08 mV.
* **The op-amp offset bench latched with both outputs at VDD at fast** in unity gain through
  level shifts, because the output common mode fed the input's. Fix: feed back only the
  differential and hold the input common mode 0.21 V below VCM.

DACs
----

* **The DAC DC deck stops on the extracted unit array.** ``benches/dac_dc.sp`` reads each unit's
  V_DS - V_DSAT through the schematic's device names (``@m.xarray.xmu1a...``), which the
  extracted array's netlist does not have, so ngspice stops with "no such device" (``signoff
  sim`` at tt on the circuit of 3655e5e). No row reads the deck and CI does not run it. Not
  fixed: the unit margins would need the extracted devices' names or node voltages.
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

* **The mismatch row could not be judged on the drawn array** while its bench also held the
  undrawn steering switches, so signoff counted it as a schematic figure. Fix: the bench holds
  the unit drains at their operating 0.43 V through ammeters, with the reference current from
  the supply, so that the array is the bench's only block.
* **A dummy count of m = 5 in the array's sheet netlisted as m = 1**, because the kit's nfet
  symbol prints its mult attribute. Fix: mult = 5.
* **The extracted array first read 22 to 50 % more unit sigma than the schematic** at 30
  samples. The extracted netlist has four fingers a unit and 40 dummy fingers, so the same seed
  draws other numbers. At 100 samples the two agree within 0.01 % (0.115 against 0.124 %).

Power-up
--------

* **The matched boost diodes first shared one switch between gate and drain**, whose drop under
  the boost current left IREF 0.23 V high. Fix: the gates have their own switch, which carries
  no DC, and only the net I_u crosses the drain switch.
* **The pull-ups and pull-downs of the boost were wired to the wrong reset phase** and held it
  off. Fix: RST and RSTB swapped on them.
* **A two-stage boost mirror (NMOS 1:8, then PMOS 1:1) left IREF 1.5 to 3.4 % off** at the
  corners, because the two halves of each mirror sat at drain voltages up to 0.5 V apart. Fix:
  cross-fed single-stage 1:12 mirrors, about 0.3 % off.
* **Regular-Vt transmission gates at 0.8 V did not conduct at slow** (1.62 V, -40 C), so IREF
  overshot. Fix: lvt switches.
* **Those lvt switches, held off against a rail, leaked at fast** (85 C), raised IRET by 13 mV
  and cut the return current by 5 % and the main DAC current by 0.12 %. Fix: single switches of
  the polarity that is held hard off, with the far nodes left floating.
* **An NMOS switch for the spare bias current dropped 0.7 V at slow** and delayed the iref start
  by 0.3 us. Fix: a PMOS switch.
* **A gate label that lay on a wire shorted two nets** in a generated sheet: xschem connects a
  pin that lies on the middle of a wire. Pins are kept off other wires and the netlist checked.

Whole loop
----------

* **The loop ran away after the reset was released at 2 us.** The first integrator saturated
  with the code at full scale because the main DAC sank no current yet: its switch-gate rail
  follows the return sources' gate node (IRET), about 36 pF charged by I_u, and the unit gate
  node (24 pF), so the DAC was biased only 5 to 6 us after the supply ramp. The first fix held
  RST for 7 us, which cost every loop run 140 cycles. Fix: the fast-charge cell ``dac_boost``
  (see Power-up above); RST is now released at 2 us.
* **Rare all-ones codes in the loop runs** (a code of 7 with the quantizer input near zero,
  then a full-scale kick). The comparators had decided right; ngspice had stepped across the
  delayed clock's edges and the retime flops settled into a state that their inputs never had,
  so the retimed bits changed in the middle of a cycle. trtol = 3, the first fix, still left
  them. The flops' internal charges lie below ngspice's default chgtol of 1e-14 C, so the step
  control is blind to them. Fix: every loop bench includes benches/solver.spice (gear,
  chgtol = 1e-16), chosen by the convergence study, and the readout counts decision errors.
* **Cheaper solver settings stored wrong codes too** (doc/convergence.rst, 40-cycle windows at
  tt and slow, zero and -0.5 input). trtol = 3 gave 12 to 17 cycles with decision errors in
  40, the trapezoidal rule gave 5 to 20 even at chgtol = 1e-16, and gear at chgtol = 3e-16 gave
  7 and 2 at tt. Only gear at chgtol = 1e-16 agreed with the reference (reltol 1e-4, chgtol 1e-17,
  0.1 ns step limit): the same codes at three of the four points and long-run means within
  0.19 %, at 6.1 to 7.2 CPU seconds a simulated cycle in the study (start-up included) and
  about 5.4 CPU seconds a clocked cycle in later profile runs, eight at a time.
* **A breakpoint train around the delayed clock's rising edge did not help.** Forced time points
  every 0.1 ns from 1.9 to 7.9 ns after each clock edge, with trtol = 3, still left 4 decision
  errors in 44 cycles at tt and cost as much as chgtol = 1e-16. The flops also fail at the
  falling edge. Dropped.
* **The 200-cycle dc runs were stopped by the bench time limit.** At chgtol = 1e-16 a dc run
  takes about 45 minutes of wall time while eight run in parallel, over signoff's default of
  30 minutes, so every dc run of the first whole sign-off ended without a record. Fix:
  ``minutes = 90`` on the dc and tone benches.
* **The test set was estimated at 95 minutes, over CI's 60.** The estimate took about 10 CPU
  seconds a clocked cycle, most likely read while other simulations shared the machine, and the
  rows need about 2,700 such cycles (nine dc runs of 200, thirty offset samples, the tone and three power
  runs). The windows were cut to what each row needs (5 settling cycles, 16 measured offset
  cycles, a 128-cycle tone at 390.6 kHz), the power-up to 1.75 us before the clock, and
  ``make signoff`` runs 12 simulations at a time so that the dc runs start together. Measured
  on a clean clone with nothing else running, a clocked cycle costs about 5.4 CPU seconds with
  eight runs in parallel, and ``.ci/run`` took 47 and 48 minutes in two runs.
* **Loop runs from the operating point did not start at fast.** To save the 24 CPU seconds of
  the supply ramp in each of the 43 loop runs, a harness with the supply at its value from the
  start, RST high and the clock from 0.1 us was tried on 20-cycle windows. At tt (three inputs)
  and slow (two inputs; the third run was stopped) it gave no decision error, and at tt and -0.5
  the same mean code as from the ramp; at fast the code stayed at 3 with y near
  -0.65, 20 decision errors in 20 cycles, while the clocks ran. That operating point was the
  second state with both op-amps' outputs near ground (see Op-amps, integrators, bias and
  reference). Fix: CMREF, a reference of the op-amps' own; the operating point at fast with RST
  high now has the first integrator's outputs at 0.924 and 0.991 V, VCM at 0.980 V and CMREF at
  0.989 V (``.op`` of the harness with the supply at 1.98 V, schematic). The harness keeps the
  supply ramp.
* **The overload row failed on a running loop.** In the clean-clone CI of 9099ebb,
  ``overload_recovery`` read -1.43 % of full scale at fast after +1.5 of full scale, the plain
  mean of 60 cycles from 10 cycles after the overload, with no decision error; -1.5 read within
  the limit. One count of ones moves a 60-cycle mean by 0.24 % of full scale, and the
  integrators' state ten cycles after the overload still differs from its long-run value by
  more than the limit's worth of counts, so the plain window mean is not the loop's error. Fix:
  the row reads the long-run code error that a 30-cycle window predicts, its mean corrected for
  the integrators' change of state (``readout dc --settled``, the estimator of the offset and
  convergence runs): +0.17 % and -0.01 % at fast for +1.5 and -1.5, no decision error
  (``signoff sim``, schematic, circuit of 9099ebb). A dead loop's window (code 4 at +0.5, no
  change of state) reads -34.7 % of full scale in ``tests/test_readout.py``.
* **Listing the loop benches' file first did not start the dc runs first.** signoff starts
  the benches in the order of the rows that name them; a configuration file of the loop rows,
  listed before the locked limits, still left the tone and the offset samples first, and was
  dropped.
* **Summing node time constant of 1.12 ns** with a 4.05 kOhm node (ELD units of 0.4 I_u). The
  seven comparators, with their kickback dummies, load each side with about 200 fF. Fix: ELD
  units of 2/3 I_u and a 2.43 kOhm node, 0.64 ns.

Error model
-----------

* **The gain loss first took the loop's crossover as the op-amp's GBW.** With 105.6 MHz at tt
  the formula 1/(1 + 1/(2 pi GBW R1 C1)) gives 0.957, but an AC run of the closed first
  integrator (input to output, R1 and C1 from the rc deck) reads 0.974 at 100 kHz and 0.977 at
  10 MHz. The crossover is beta GBW, with beta about 0.55 because the input pair loads the
  virtual ground. The op-amp's own unity crossing (127 MHz) is no better, because its second
  pole bends the gain down before unity. Fix: int1_loop and int2_loop print the op-amp's
  gain-bandwidth product read at 5 MHz on its -20 dB/decade slope (199.6 MHz at tt, which
  gives 0.9765), and the model puts the pole at the crossover. Scratch runs at tt, not in CI.
* **The resonator coefficient is 2.6 % high at slow.** The model's rc deck reads R1 9.8 %
  and R_g 7.0 % above nominal at slow, because the narrow (W = 0.35 um) resonator resistor
  spreads less than the input resistor (W = 1.41 um). ``|NTF(1)|`` then reads 0.0202 against the
  coefficient search's bound of 0.02, with its 1.5 % margin gone. A first model evaluated the
  S-figure with the measured resistor ratios as well, and S fell to 0 at slow because the
  centre of the box broke that bound. The S-figure now takes what the search took (the box
  around the design RC, the measured GBW and delay), and the model prints ``|NTF(1)|`` at the
  measured point (dc_ntf). What the bound guards, the mean code, is met on transistors at slow
  (0.57 % of full scale at half scale). Not fixed: a resonator of W = 1.41 um units would need
  about 8.6 mm of resistor a side.
* **The outer quantizer thresholds sat 10 % (tt) to 20 % (slow) beyond the ladder taps, and
  the peak SNDR row failed.** The thresholds deck read comparator 7 at 189.4 mV at tt and
  205.0 mV at slow against a tap of 171.4 mV, and comparator 5 at 59.1 and 63.2 mV against
  57.1, with the ladder itself on target. Under mismatch comparator 7 moved by up to 15 mV more.
  The comparator offset bench holds both reference inputs at the centre tap and could not see
  either. With these thresholds the model's peak SNDR over five samples at each corner read
  53.8 to 62.4 dB, seven of fifteen below 57 dB; with ideal thresholds the two worst samples
  read 60.6 and 61.8 dB, so the thresholds cost 3 to 6 dB. Three attempts, each judged by the
  model bench over five samples at the three corners:

  1. Ladder taps shortened toward the ends to undo the tt error (steps of 27.6, 26.4 and
     23.6 mV): 56.97 to 63.7 dB in twelve runs, slow sample 4 below 57. Three runs found no
     bracket for comparator 7 in the thresholds deck, whose ends sat 14 mV inside the shifted
     threshold; the ends now lie halfway between nominal thresholds.
  2. Comparator input pairs and their kickback dummies at L = 1.3 um instead of 0.85, ladder
     unchanged: 54.5 to 62.5 dB, five of fifteen below 57.
  3. Both: 58.7 to 63.8 dB, every sample above 57 dB. Adopted. The longer pairs read a
     comparator offset sigma of 3.69 mV (30 samples, tt; it was 4.74) and raise the summing
     node time constant to 0.86, 0.96 and 0.75 ns at tt, slow and fast (limit 1 ns; it was
     0.64 to 0.70 ns). The decision at slow takes 1.96 ns (1 mV, cmp_speed), well ahead of the
     delayed clock.

* **A larger time step moved the excess loop delay by 0.4 ns.** A 0.5 ns step limit in the ELD
  deck read 3.69 ns at tt, against 4.08 ns at 0.1 ns and 4.06 ns at 0.05 ns. The deck keeps
  its 0.1 ns print step, which is its step limit.
* **The model's decks first failed with a BSIM parameter error** (Pclm negative in an
  nfet_01v8 bin). The deck runner wrote its own .spiceinit into each run folder, which hid
  signoff's start-up file and its ngbehavior=hsa. Fix: the runner writes none and requires
  SPICE_USERINIT_DIR.
* **CI ran past its 60 minutes once the model and the logic were in.** The CI run of 85f725f
  took 5,189 s. The model's eighteen runs (block decks of about 2 minutes, most of it in the
  ELD and thresholds decks, then the 8192-cycle loops) come first in signoff's queue, because
  the model's rows come first in the locked limits, and the dc runs only started 30 minutes in.
  Each loop run then took about 1.5 times its earlier wall time (dc 45 to 52 minutes, offset 7
  to 9, the tone 33), with about 40 CPU minutes of other simulations on the machine beside it.
  Running the unit tests beside the sign-off and 20 simulations at a time started the dc runs
  22 minutes in, and the run of e0b27f3 on an otherwise idle machine took 4,100 s. Not fixed.
* **The flow failed under a parallel make.** With ``make test`` running the unit tests beside
  the sign-off through ``make -j2``, the job server and flags in MAKEFLAGS reached the stock
  flow's make, which stopped with no rule for 2_1_floorplan.sdc. Fix: ``flow/run.sh`` clears
  MAKEFLAGS and its relatives before it calls the flow (it then passed under ``make -j2``), and
  ``make test`` runs the unit tests first again.


Quantizer kickback
------------------

* **The outer thresholds read wide because the StrongARMs pulled the summing node's common mode
  down during the decision.** With equal ladder steps a scratch copy of the thresholds deck
  (comparator 7 only, not in CI) read 183.7 mV at tt and 196.4 mV at slow against 171.4 mV.
  Scratch transients at that input (tt) showed
  the node's common mode 60 to 67 mV below VCM between 0.15 and 0.6 ns after CLKB, and the
  ladder taps' only about 40 mV below. The fourteen input gates on the node turn on at the edge and
  go into triode as DP and DN fall, and the node gives their channel charge through 2.43 kOhm. A
  signal pair at a lower common mode than the reference pair has less gm, so a tap difference needs
  a larger input to balance it, in proportion to the tap. That is why the error grew toward the
  ends, and why it grew at slow, where the overdrive is smallest and the resistors are highest.
  Scratch runs that held only the node's common mode (an ideal common-mode clamp) read 170.3 mV at
  tt, and a 10 pF capacitor across the node (differential only) read 170.9 mV with the shortened
  ladder steps, worse than the 164.4 mV without it. Attempts, comparator 7 with equal steps, all
  scratch runs:

  1. Kickback dummies on CLK (M15 to M18) at 2/3 and 1 times the input device's width: 166.4 and
     156.0 mV at tt, 193.9 and 187.5 mV at slow. No width follows both corners.
  2. Cross-coupled dummies from each input to the opposite drain node (W = 3.5, L = 1.3), with the
     old dummies: 179.1 mV at tt, 183.7 mV at slow.
  3. Current-source tails in place of the tail switches: 164.1 to 166.0 mV at tt, but 168.8 and
     181.4 mV with the node driven through 10 Ohm, so the pairs' own balance went wrong.
  4. Without the dummies on CLK and with the node driven through 10 Ohm the threshold fell to
     97.8 mV: the reference pair's kick into the ladder is as large, and the dummies' width had
     been set to balance the two kicks at tt.

  Fix: a static preamplifier in front of each StrongARM. Its two pairs (the old input devices,
  always on with a fixed tail from the ladder's ILN mirror) sum the input and the taps into
  20 kOhm loads, and the StrongARM's own pair reads the preamplifier's outputs. No clocked
  gate sits on the summing node or on a tap, and a fixed tail sets each pair's gm whatever its
  common mode. The ladder has equal steps again. The threshold error deck (summer and ELD DAC on
  the node) reads a worst error of +0.19, +1.25 and +1.09 mV at tt, slow and fast (signoff sim
  at 59b95b0).
* **The first preamplifier doubled the comparator offset.** With tails of 12 uA (W = 6, L = 1),
  15 kOhm loads and a latch pair of W = 3, L = 0.5, the comparator offset sigma read 7.62 mV over
  30 samples at tt (limit 5.71): the preamplifier's gain of about 1.5 let the StrongARM's own
  offset through. Fix: tails of W = 12 (23 uA), 20 kOhm loads and a latch pair of W = 6, for a
  gain of 2.3 at tt and 2.1 at slow. It reads 4.03 mV (30 samples, tt, 59b95b0), against 3.69 mV
  for the StrongARM inputs alone. The preamplifier's group delay is 0.41 ns at tt and 0.50 ns at
  slow, which the ELD deck does not see. Not fixed: at slow the ELD (6.85 ns) and this delay
  together come to about 7.35 ns against the box's 7.5 ns.
* **The ladder settling deck never printed its threshold figures.** Its control block measured
  ``v(yp_src,yn_src)``, which meas there does not accept, so thr7_err_mv and ladder_top_mv were
  empty in every run. Fix: the differences are vectors first.

Summing node and the tone comparison
------------------------------------

* **The model's summing node was a constant.** It took a1 = a2 = 1, b = 1 + d and d from the
  design at every corner and sample, read the node at 0.2 V a unit, and gave the ELD DAC's
  units no mismatch. Fix: the summing_node deck (``benches/summing_node.sp``) measures the
  node's gain from the pins of the input and of both integrators, and each ELD unit's step at
  the node, with the ELD DAC, the seven comparators in reset and the wire load on the node. In a
  perfect summer every path's volts a unit at the node, over its design coefficient, would be
  the same, and we take their mean as the node's scale. The rest of each path is its
  coefficient, and the thresholds and the transistors' node are read at that scale. In the tone
  run of b4b05be (schematic, tt) the deck read gains of 0.2808, 0.1146 and 0.1003 and -22.96 mV
  for every ELD unit, so the scale is 199.8 mV, a1 = a2 = 1.0035, b = 1.4053 and d = 0.4021.
  In two mismatch samples of the model bench at tt the ELD units spread by up to 0.9 %.
* **The tone comparison read -1.13 dB because it read the node inside the comparators'
  kickback.** The readout took y at CLKB's rising crossing. CLKB starts to rise about 0.12 ns
  before that, and in that time the differential node grows by about 18 % of itself (24 mV
  where it stands near 140 mV) as the comparators' input pairs switch. In the tone run of
  b4b05be (schematic, tt) the rms of y reads -7.45 dB at the crossing and -8.87 dB 0.5 ns
  ahead of it, and 1 ns ahead differs by another 0.1 %. A node scale 14 % off would have given
  the same error, but the summing_node deck puts the scale within 0.1 % of 0.2 V. Fix: where
  the tone bench compares with the model, the node is read 0.5 ns ahead of each crossing
  (``readout.node_before``), and model_agreement now reads +0.19 dB (model -8.69 dB, schematic
  -8.87 dB, same run). The decision checks still read the node at the crossing.
* **The model's start in the tone was a coin toss.** RST fell 0.25 ns after a clock edge, so
  the last edge before the release, where the model started from zero, could fall on either
  side of it after a small change of the circuit. Fix: RST falls 275 ns after the clock starts,
  halfway between two edges. The model holds its integrators at zero from the first clock edge
  while its quantizer and DACs run, and lets them go halfway through the cycle, as the circuit
  does. At tt the tone, the power bench and a 20-cycle copy of the dc bench (input 0.3, code
  error 0.00 %, no decision error) read their windows from the new release. The offset bench
  and the slow and fast corners were not rerun.
* **The replay bar of -10 dB does not catch a 10 % loop error.** On a record that the model
  makes itself, the replay with c1 times 0.9 reads -15.9 dB and with d times 0.9 -18.4 dB,
  because the rms of y - u that it is judged against is mostly the input (b = 1.4). The bar
  catches c1 times 0.8 (-9.2 dB) and d times 0.7 (-8.9 dB). Both 10 % cases stay in the unit
  tests as listed misses. In the tone run of b4b05be the replay reads -11.19 dB (model against
  schematic, tt), most of it in x2 (0.031 of a unit rms, against 0.004 in x1). The replay is
  most sensitive to the loop delay, because the state at the first edge still owes the previous
  code its share of the cycle: 0.075 Ts in place of the measured 0.0817 Ts nearly doubles the
  error in x2, and 0.09 Ts triples it.

Retime and solver settings
--------------------------

* **The loop runs cost twice what they should, because the kit's flip-flops hold too little
  charge.** The internal nodes of sky130_fd_sc_hd__dfxtp_1 hold about 1 fC, below ngspice's
  default chgtol of 10 fC, so every loop bench needs chgtol 1e-16 (7.3 CPU s a clocked cycle
  at tt). The retime now uses a flop of our own (xschem/dff.sch), a static master-slave pair
  of clocked-inverter latches whose four storage nodes each carry a 1.6 x 1.6 um MIM capacitor
  (about 5 fF, with the gates and junctions 6.5 to 11 fF by estimate). In the convergence study
  (doc/convergence.rst, 20-cycle window, schematic of f52c0b3) the default chgtol agreed with
  the reference within 0.11 % of full scale at tt and slow, inputs 0 and -0.5, with no decision
  error, at 3.3 to 3.8 CPU s a clocked cycle. It is not fixed: the dc bench's 200 cycles at tt
  and input 0 read 4 decision errors at the default chgtol with a 1 ns step and 3 with a 2 ns
  step. In each, T4 crossed 14 to 28 ps ahead of CLKD's interpolated edge, in the same time
  step as the clock, where the flop needs 0.3 ns. The same run at slow and -0.5 with the 2 ns
  step was clean. The clock nodes still hold little charge (the flop's own CLKN about 3 fF, the
  kit cells of the clock generator about 1 fC), which we suspect lets the step cross the edge.
  Fixed later by storage charge on the clock path itself (section Clock path).
  Not tried yet: storage capacitance on CLKN and kit-free clock buffers. The loop benches now
  run at chgtol 1e-15, whose 200 dc cycles at tt read no decision error, at 5.6 CPU s a clocked
  cycle in the study against 7.2 at 1e-16 (where the new flop costs as much as the kit's), so
  1.3 times cheaper and not the factor of 2 we aimed at.
* **The flop's bench first read no clock-to-output at slow.** Q took its initial state from the
  operating point, and at slow it started high, so the first capturing edge moved nothing.
  Fix: the bench's first clock edge sets Q low and the measured edges come after it.
* **The setup search first aborted with a time step too small** at 58.16 ns, beside a corner
  of the data source's PWL, and its bisection lost its values after the first step. The abort's
  cause was not found; with the data edge as a pulse source whose delay moves, it did not
  recur. The values were lost because every transient makes a new current plot, so the search
  now keeps them in the const plot.

RC extremes
-----------

* **The sign-off corners miss the RC product's extremes.** Slow pairs resistors and capacitors
  high with -40 C and fast pairs them low with 85 C, but res_high_po's resistance rises with
  temperature. The rc deck (schematic) reads RC at 1.308 and 1.314 of design at ss, 1.62 V,
  85 C with both high, and 0.738 and 0.735 at ff, 1.98 V, -40 C with both low, against 1.232 and
  0.784 at slow and fast. The error model at those two points (``make crossings``, schematic
  block decks, five samples and the run without mismatch) reads a worst peak SNDR of 59.16 and
  61.07 dB, S of 1.10 and 1.01, and an MSA of 0.713 at the low extreme, 0.006 above 1/sqrt(2).
  Not fixed: a coefficient search over a box of RC within 32 % keeps S at 1.25 only at a
  guaranteed 55.00 dB against 62.25 dB today, so the choice between new coefficients and DWA is
  left open, and the two points are a record, not rows.
* **The crossings record first read the model's figures from the wrong file.** A command bench
  writes its output to command.log, not run.log, so the first run of the RC extremes stopped
  with "the model bench left no run". Fix: the reader takes command.log, and the record was
  written again from the same runs with ``--report-only``.

Cost of CI
----------

* **CI takes 84 minutes, over its 60-minute aim.** The CI run of 70b2cde on a clean clone took
  5,064 s and 579 CPU minutes, against 6,934 s and about 700 CPU minutes in the clean-clone CI
  run of fadef64, before the retime and the job count changed. The loop benches (dc, tone, offset, power) take 364 of the 552 minutes
  that the modulator's runs add up to, at chgtol 1e-15. Tried: one simulation a core in place of
  twenty, and the locked rows with the dc runs first (the first eight dc runs end at 22 to 25
  minutes, and the ninth and the tone start only then). The fix came in three parts: the
  clock path's storage charge, which puts the loop benches on the default chgtol (section Clock
  path), cheaper block decks (section Block decks), and the README's cost table, which gives the
  clean-clone CI time that followed.
* **The preamplifiers' delay is outside the excess loop delay row.** The ELD deck measures from
  the CLK pin to the main DAC's current, 7.10 ns at slow in the CI run of 70b2cde, and the
  preamplifiers delay the node by another 0.50 ns (AC run at slow, group delay at 10 MHz) before
  the StrongARMs sample it, so the loop's delay is about 7.6 ns against the S-figure box's 7.5.
  The model takes the deck's figure, so its S at slow (1.10) leaves this out. Not fixed: the
  clock delay cell could move earlier by the preamplifier's delay, since the retime's setup
  margin is 4.4 ns at slow and 1.9 ns at fast, but that change and its runs were not made.
* **The offset readout overstates a quantizer-side offset in the transistor loop.** In
  ``make offset-check`` (doc/offset_check.rst, schematic at tt without mismatch, circuit of
  17c4b52) 10 mV planted in series with the quantizer's positive input reads 1.61 mV at the
  input against the 0.99 mV that NTF(1) gives, and its quantizer-side part reads 88 mV against
  50 mV. 2 mV at the first integrator reads 1.88 mV against 1.95 mV, and the case with nothing
  planted reads -0.16 mV. Not fixed, cause not found. One suspect is the node's reading at
  CLKB's crossing, inside the comparators' kickback, which the tone comparison no longer uses.
  The offset row's samples at tt spread by 1.2 mV (sigma), so the 0.6 mV error is within its
  margin, but the estimate is not proven for quantizer-side offsets.

Replay of the loop filter
-------------------------

Every replay figure in this section is recomputed in Python from the waveforms and block-deck
logs that the tone bench saved at tt in the CI run of a clean clone of 70b2cde (schematic). One
rerun of the tone bench at tt (``signoff sim``, with the replay in 16-cycle segments) wrote
byte-identical waveforms and read -23.75 dB, model_agreement +0.10 dB and no decision error. The
bench was not rerun with 32-cycle segments.

* **The replay took each integrator's ideal output equal to its loaded output at the start.**
  Behind its parasitic pole the model keeps the ideal integrator's output w apart from the
  output x, and x follows w with x' = (w - x)/tp. The replay set w to x at the window's first
  edge, but both outputs move by about 0.1 of a unit a cycle there, so w was off by tp x' (0.003
  of a unit in int1 and 0.005 in int2). The open loop keeps such an error to the end: the
  model's x2 ran 0.029 of a unit rms from the transistors' against 0.004 in x1. Fix: w = x + tp
  x', with x' taken from the saved outputs over 0.5 ns either side of the edge
  (``tone.integrator_slopes``). The replay reads -18.19 dB instead of -13.71 dB.
* **Over the whole window the replay measured the DAC's timing more than the loop filter.** The
  loop filter is a resonator of 49 cycles, near the tone's 51, and in a 128-cycle open-loop run
  it builds up any error that follows the tone. A DAC delay that is off by dt is such an error
  (c1 dt v enters x1 each cycle). The whole-window figure read -9.8 dB with the model's DAC
  0.143 ns earlier, -21.9 dB with it 0.05 ns later and -15.5 dB with it 0.16 ns later, while
  1e-4 of a unit in the first integrator's start moved it by 0.12 dB. On the model's own record
  c1 times 0.9 read -15.4 dB. Fix: the replay restarts from the transistors' state every 32
  cycles (``tone.SEGMENT``). The run reads -22.00 dB, and -19.26 to -22.00 dB over the same DAC
  delays. On the model's own record c1 times 0.9 now reads -9.7 dB, d times 0.9 -17.0 dB, g at
  half and at double its value -15.9 and -14.3 dB. The row's bar is now -18 dB, and the two
  10 % cases pass as tests against it. Tried: restarts every 16 cycles read -23.75 dB on the
  run and -7.5 dB for c1 times 0.9, but g at half its value read -24.4 dB, and a resonator that
  the replay cannot see is no check of it. Not caught at any segment length: c2 times 0.9, which
  reads about -22 dB and stays in the tests as a listed miss.
* **The model's DAC step comes 0.16 ns early, and its integrators' delays and gains are read at
  the wrong place.** Found, not fixed. A regression of the first integrator's cycle-by-cycle
  increments, driven by the transistors' own input, x2 and codes, puts the DAC's step 0.16 ±
  0.01 ns after the model's, alike for steps of one and two units in either direction. Two
  effects of opposite sign meet in it. The ELD deck times the DAC from the CLK pin, but the
  comparators sample at CLKB, 0.143 ns later, which alone would put the model's step late. An
  integrator, though, takes the DAC's charge, whose area-equivalent step (a run of the ELD
  deck's circuit with 0.05 ns steps) comes 0.23 to 0.34 ns after the 50 % crossing that the
  deck reads, at 4.20 to 4.31 ns after CLKB against the model's 4.08 ns. In AC runs of the int1_loop and
  int2_loop decks' circuits (a current into int1's virtual grounds, a voltage at int2's input)
  the closed-loop integrators delay by 1.46 and 3.10 ns from 1 to 10 MHz, where the model takes
  1.51 and 2.49 ns from each loop's crossover, and their gains are 0.9743 and 0.9724 against
  the model's 0.9765 and 0.9755. The first integrator's increments also carry an input-side
  offset of about -0.11 mV, which the model leaves out (the offset check reads -0.16 mV with
  nothing planted). With the measured step time, delays and gains put into the model by hand,
  the replay reads -21.33 dB in 32-cycle segments (-22.00 dB without them), -24.52 dB in
  16-cycle ones (-23.75 dB) and -14.42 dB over the whole window (-18.19 dB). These figures come
  from the ELD and integrator decks, which belong to other blocks, and they would move the
  model's S-figure and peak SNDR, so the change and a model run with it were not made.

Block decks
-----------

The figures in this section come from the schematic. Each deck ran as the model runs it (signoff's
header at the corner, and mismatch sample 1 where named), once from the decks of 8b82cb9 and once
from those of this section's commits, one ngspice run a core while other runs shared the
machine, so CPU seconds scatter by some 20 %. The model bench at tt took 374 CPU s before and
138 s after (signoff sim, schematic).

* **The thresholds decks spent most runs on their last halvings.** The thresholds deck ran 87
  transients (8 shared bracket ends, then 11 or 12 halvings a comparator down to 40 uV), 84 s at
  tt and 140 s at slow; threshold_error ran 89, 285 s at tt and 229 s at slow. Cause: a halving
  takes one bit from a run that also holds the comparator's decision time. Fix: a StrongARM
  decides later by tau ln(distance) as its input nears the threshold (tau 42 ps at tt and 55 ps
  at slow, from 1 uV to 30 mV), so a secant on sign x exp(-t/tau) sets each run, and the bracket
  still moves on the decisions alone and closes at 40 uV. The thresholds deck now runs 38 to 41
  transients (28 s at tt, 46 s at slow, 31 s in sample 1) and threshold_error 39 to 41 (74 s at
  tt, 75 s at slow), and no threshold moved by more than 19 uV at tt, slow or sample 1. A fixed
  tau of 43 ps took 104 runs at slow, more than the halvings, so tau is fitted to comparator 1's
  runs and used for the other six. At fast (tau 34 ps) the thresholds deck takes 56 runs, its
  secant closing from one side; doubling the aim past the secant's point each time the same end
  moved cut that to 52 but raised tt and slow to 44, so it was left out. The old decks were not
  run at fast, so the fast thresholds are not compared.
* **The thresholds deck printed thresholds from comparators that never decided.** With the
  quantizer's clock tied low, the output latches stay at their metastable operating point and
  read as random decisions, and the deck printed thresholds 1, 4 and 7 beside its errors for the
  others. Fix: a comparator whose StrongARM does not part at either end of its bracket is an
  error, and the test of the deck's known input shift holds a case without a clock.
* **threshold_error's operating point took 445 iterations a run.** Direct Newton fails in every
  run, and gmin stepping then finds the point. Nodesets on the reference outputs let Newton
  converge in 45 iterations, but in sample 1 they left comparator 2's output latch held where
  gmin stepping leaves it metastable, so they were dropped. Fix: noopiter skips the failing
  attempt (344 iterations) and reaches the same point at tt, slow and sample 1.
* **Each run of the comparator decks went on for nanoseconds after the decision.** The
  thresholds decks ran to 5 ns, whose implicit step limit is 100 ps, and every comparator has
  decided by 1.5 ns at slow. Fix: they stop at 3 ns with the 100 ps limit given, so the steps of
  their step study are kept. cmp_offset likewise stops 5 ns after its edge instead of 12; its
  offset read the same at tt, slow and sample 1, in about 10 s a sample instead of 17.
* **The output-range sweep took 42 of the loop deck's 44 s at tt.** Every point of the DC sweep
  needs gmin stepping (about 390 iterations), at reltol 1e-3 as at 1e-6, with the servo's
  transconductance, capacitor and resistor scaled by 1000, and even with nothing swept; nodesets
  on every node let the operating point converge in 6 iterations. Cause not found. Fix: a 0.1 V
  sweep finds each end of the range and 10 mV windows read the centre and the two ends on the
  old grid (108 points instead of 401), and a window that misses is swept again from the centre.
  int1_loop and int2_loop read the same ranges (1.27 and 1.27 V at tt, 1.20 and 1.18 V at slow)
  and the same GBW, phase margins and DC gains; int1_loop took 17 s at tt.
* **The ELD deck simulated 1 us of a circuit at its operating point at a 0.1 ns step.** Its
  eleventh edge read 4.2086 ns at tt after a 1 us start, a 100 ns start and none, and 7.0973 ns
  at slow after 1 us and none. Fix: the clock starts at once, and the delay is read at the
  seventh edge, 3 ps below the eleventh at tt and slow (4.2056 and 7.0945 ns), since it still
  creeps up by half its remaining distance every 100 ns; the run ends 25 ns after the edge
  instead of 70. It took 75 s at slow against 312 s. The model's run reads its fifth edge as
  before, with the clock started at once and the toggle started high, which gives that edge the
  same codes: 4.0849 ns at tt and 6.8029 ns at slow, as with its old 50 ns start.
* **The model's ELD is the other transition.** The model's edge steps y from -0.5 to +0.5, the
  sign-off deck's from +0.5 to -0.5, and they read 4.085 and 4.209 ns at tt and 6.803 and
  7.097 ns at slow, not the 0.02 to 0.05 ns apart that the deck's comment said. Not changed: the
  model keeps its figure.
* **The ELD depends on the step limit.** With the clock started at 100 ns the eleventh edge read
  4.2086 ns at a 0.1 ns limit, 4.147 ns at 0.2 ns, and 4.153 and 4.152 ns at 0.25 ns and 1 ns
  with the loop's solver settings (gear, chgtol 1e-15). The deck's seventh edge reads 4.2056 ns
  at 0.1 ns and 4.1885 ns at 0.05 ns at tt, so the 0.1 ns figure is within 17 ps but not shown
  to have converged. Not changed: the deck keeps its 0.1 ns limit.
* **dac_step held a 20 ps step through 460 ns.** Fix: gear at trtol 1 with a 50 ps limit, 70 s
  at tt and 76 s at slow against 219 s and 240 s. The lowest unit drain moved by 0.5 mV at tt and
  0.2 mV at slow, delay and settling by 0.06 ns at most, and the glitches and the ELD node's
  common-mode peak read 3 to 10 % lower (main-DAC glitch 28.1 against 28.9 fC at tt, 32.1
  against 35.6 fC at slow). Gear at 20 ps read within 2 % of the trapezoidal run, and the
  trapezoidal run at 50 ps rang past its 1 % settling band (7.2 ns against 2.3 ns).

Clock path
----------

* **At the default chgtol the step still crossed CLKD's edge and a retimed bit together.** With
  our own flop (5 fF on each storage node) and the kit's inv_1 and clkbuf_2 between the delay RC
  and CLKD, the dc deck's 200 cycles at tt and input 0 with a copy of ``benches/solver.spice``
  that leaves chgtol at its default read 14 decision errors (schematic of 8b82cb9, 836 CPU s,
  33,852 time points). Each was a late change: T4 crossed 50 to 77 ps ahead of CLKD's
  interpolated rising edge, which no flop can do. Cause: the clock path held too little charge
  for the step control to notice its edges. The kit cells carry no junction areas and their
  nodes hold about 1 fC, and the flop's own inverted clock (CLKN) about 3 fF. Fix: the kit
  inverter and buffer became three inverters drawn from kit transistors in ``clkgen.sch``, sized
  as the cells they replace, each output with a 1.6 x 1.6 um MIM capacitor (about 5 fF), and the
  flop's CLKN carries the same capacitor. The same run then read no decision error (schematic
  of df31987, 861 CPU s, 38,582 time points), and so did slow at -0.5 and fast at +0.5 (see
  doc/convergence.rst). The clock timing hardly moved. In the ``clk_delay`` bench (schematic)
  CLK to CLKD went from 3.50, 5.97 and 2.57 ns to 3.49, 5.78 and 2.56 ns at tt, slow and fast,
  and the retime's setup margin from 2.91, 5.16 and 2.11 ns to 2.91, 4.98 and 2.10 ns. We put
  the earlier edge at slow down to the squarer's PMOS, now of standard threshold where the kit
  cell's was high-threshold, but did not check it apart. The ELD row reads 4.28, 7.11 and 3.12 ns
  against 4.21, 7.10 and 3.11 before.
* **The tone bench lost its harness's inverter.** The harness loads each output bit with a kit
  inv_1, and the tone bench, which runs as a command with its own list of cells, got that cell
  only through the clock generator. Once the clock generator's inverters were our own, its loop
  run stopped at "unknown subckt", and the clean-clone CI of d2151b7 failed its four tone rows.
  Fix: the tone bench lists the kit inverter itself.

Cost of CI, second part
-----------------------

* **The sign-off under make's job server ran one simulation at a time.** To hide the unit tests'
  four minutes, ``make test`` ran them and the sign-off as two jobs of ``make -j2``. The sign-off
  then took its slots from make's job server and ran a single ngspice at a time, so its first
  27 minutes held only two dc runs. Fix: the unit tests run first again.
* **Mismatch samples drawn anew.** The clock generator's new devices come before the comparators
  in the netlist, so every mismatch sample draws new values for the blocks after it. In the CI
  run of d2151b7 the comparator offset sigma read 3.34 mV (4.03 mV in the CI run of 70b2cde),
  and the worst of five model samples read 59.57, 58.91 and 59.34 dB at tt, slow and fast
  (61.31, 60.56 and 61.45 dB), under the 60 dB stretch row and over the 57 dB row. The
  comparators and DACs did not change, so we read these as other draws of the same spread. No
  run with the old draws was made to confirm it.

* **The replay missed its bar after the clock path changed.** The replay read -22.00 dB on the
  waveforms of 70b2cde (schematic, tt). In the CI run of 3e8260d, with the clock path's storage
  charge and the default chgtol, it read -14.40 dB against the -18 dB bar, while the rms
  comparison read +0.05 dB and the tone had no decision error. The model's parameters were the
  same in both runs within 0.011 ns, so the change sat in the transistors' waveforms. A
  regression of the first integrator's cycle-by-cycle error (the model's one-cycle step from
  the transistors' state against their next state) on the codes found a term in the size of
  each code change, alike for both directions, 1.6 times larger than on the old waveforms. That
  is the mark of a DAC that steps later for one direction of the code than for the other, and
  the model had one delay for both. Replayed with the falling code's step moved and the rising
  one's kept, the CI waveforms read best (-24.06 dB) with the falling step 0.15 ns later. The
  ELD deck at its sixth edge, where the code falls, reads 4.258 ns at tt against 4.074 ns at the
  fifth, where it rises (same netlist, schematic). Fix: the model's ELD run prints both edges,
  and the model steps the main DAC at ``eld_ns`` when the code rises and at ``eld_fall_ns``
  when it falls (the linear analyses keep the rising delay, and the declared box keeps the
  measured lag as it moves the delay). The tone bench at tt (``signoff sim`` at the commit of
  this entry, schematic) then read -22.63 dB, model_agreement +0.20 dB and no decision error.
  The lag's cause is not found or cut. The same regression reads it as about 0.12 ns on the
  old waveforms and 0.18 ns on the new, so it grew with the clock path's change, and the path
  from CLKD through the retime flip-flops and the DAC drivers is the suspect. In the model the lag costs little: the worst of five peak SNDR samples at
  tt reads 59.75 dB against 59.57 dB in the CI run of 3e8260d.

Cost of CI, third part
----------------------

* **The clean-clone CI of 264c0c9 took 76 minutes, over the hour.** The locked limits had added
  the two RC-extreme corners, at which the model's peak SNDR samples and every row without
  corners now run, and the power-up and overload rows added six loop runs. The sign-off's rows
  took 61 minutes and 483 minutes of run time (summed from the run folders), the planted faults
  10 minutes and the unit tests 4. The delay fault reran the model at five corners, two at a
  time, though it fails at slow alone. Four changes cut it:

  - The loop benches start from a supply ramp in two runs (``ctdsm/ramp.py``). A single run of
    the harness stepped at the loop's 1 ns limit through the 1.55 us wait for the DAC's bias,
    29 % of an offset sample's 5,373 steps, and clocked 5.5 cycles before RST fell, another
    14 %. The ramp deck now steps that wait at 10 ns with the clock stopped, and the loop deck
    starts the clock 75 ns before RST falls. With the clock started as before (``--release
    275e-9``), 45 cycles at tt and slow, -0.5 and +0.5, 40-cycle dc windows, gave the same codes
    as the single run at three of the four points and the same codes for 12 cycles at the
    fourth (slow, +0.5, one code apart over the window), at 315 to 345 s against 398 to 414 s a
    run (``signoff sim``, schematic). Three offset samples at tt drew alike in both runs: their
    input-side offsets read -0.22, 0.99 and 0.18 mV against -0.18, 0.81 and 0.15 mV in the
    single run.
  - The dc runs ramp the supply over 100 us, and the power-up row at tt, slow and fast reads the
    first 60 cycles of their window at +0.5, so only fast at 1.62 V keeps a run of its own.
  - The project's own rows on the power, ELD, threshold, power-up and DAC-update benches stay at
    tt, slow and fast, where they were written, and do not run at the RC-extreme corners.
  - The delay fault is aimed at ``s_figure_slow``, the S-figure row again at slow alone, and the
    unit tests run beside the sign-off in the background of the make recipe, outside make's job
    server.

  A two-run start of the ELD deck (warming up at a 1 ns limit, then its 0.1 ns one) read the
  same delays within 0.3 ps at tt, slow and fast but saved only 15 % of its CPU, so it was not
  kept.

Cost of CI, fourth part
-----------------------

* **The clean-clone CI of 9099ebb took 72 minutes, and that of 3655e5e 67.** The first failed
  its overload row (section Whole loop); both are over the hour. The sign-off's rows took 68
  and 62 minutes, their runs 528 and 493 minutes summed from the run folders. Two changes came
  between them:

  - Every block deck but the noise deck asks for KLU (KLU stops .noise). Run alone, the ELD,
    DAC step and comparator offset decks took 18 to 20 % less CPU. At tt and in three mismatch
    samples the decks printed the same figures as the CI run of 9099ebb, apart from the
    bracketed thresholds (within 7 uV; the bracket closes at 40 uV) and the node time
    constant's AC fit (0.03 %). From those thresholds alone the model's 8192-cycle tone at tt
    read its measured-point SNDR 0.67 dB apart, though the worst of the box stayed at 62.81 dB,
    and in CI the peak SNDR row's worst sample went from 57.91 dB (slow_hot, sample 3) to
    57.48 dB (slow_hot, sample 2): the model's sample figures move by about half a dB with
    microvolts in its inputs.
  - The dc runs measure VCM and the summing node's common mode over their 200-cycle window, so
    the power bench runs at tt alone, for the power row. A ``.meas`` line beside the dc deck's
    ``.control`` block made ngspice run the whole 200-cycle simulation a second time after the
    control block; the measures are now commands inside it, with the window's ends as
    ``.csparam``.

  Tried and not kept: ``noopiter`` in the thresholds deck (41 % more CPU for the same
  thresholds within 10 uV), and a larger Newton iteration limit in the loop (the same
  iterations and rejected steps). Not fixed: the dc runs (195 minutes) and the model's 30 runs
  (123 minutes, 5 corners of the locked limits with 5 samples each) are 65 % of the rows, a loop
  cycle costs 6.6 CPU seconds in device evaluation, and the overload and power-up runs start
  only when the locked rows' runs have, at 54 minutes, and end the sign-off 8 minutes
  later. A solver setting with fewer time points would need the convergence study run again on
  today's circuit, which was not done. The clean-clone CI of 04a8147, with the same circuit,
  benches and figures, took 53 minutes and 389 CPU minutes, so the hour holds on some runs of
  this machine and not on others.
