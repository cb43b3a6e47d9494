Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. They worked concrete cases with the kit's models and Liberty
numbers and with small numpy loop models. Nine faults were found and the plan was corrected
for each of them. No requirement was eased. The table keeps each failing case, what was
changed and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The second integrator's virtual grounds had no common-mode shift and sat at VCM
       (0.81 V at slow). The lvt PMOS input pair (threshold magnitude 0.66 to 0.71 V at ss, -40 C) was left
       with 0 to 60 mV of tail headroom.
     - serious
     - An NMOS sink pair mirrored from iref pulls 0.2 V/R2 from each of the second
       integrator's virtual grounds (cell integ2).
     - ``headroom`` bench (own row, tail margin of every input pair at least 100 mV at slow);
       ``int2_loop`` at slow.
   * - R2
     - Reset switches across the capacitors tied each virtual ground to its output at VCM, so
       every power-up started with the input pairs out of headroom.
     - serious
     - One switch between the two outputs and one between the two virtual grounds of each
       integrator. Only the differential charge is cleared.
     - ``dc`` starts from a supply ramp with RST high and releases it.
   * - R3
     - The resonator leaves a finite loop gain at DC, NTF(1) = g/(1 + g(1 + d)), so the
       quantizer-side offset and the mean quantization error reach the output. With g near
       0.2 the DC row was missed by up to 1.4 % of full scale.
     - serious
     - ``|NTF(1)|`` <= 0.02 is a fourth requirement of the coefficient search, b = 1 + d stays,
       and the offset is measured on the closed loop.
     - ``tests/test_coefficients.py`` (chosen set meets ``|NTF(1)|`` <= 0.02); ``offset`` bench.
   * - R4
     - The ELD DAC's common-mode current pulled the summing node about 0.1 V below the
       ladder, which unbalances the dual-pair comparators (gain error of -1.7 % to -5.4 % of
       full scale at half scale).
     - serious
     - Matched PMOS return sources in the ELD DAC keep the node at VCM, with the ladder
       centred on VCM.
     - Own row: node common mode within 20 mV of the ladder's at every corner; ``dc`` at slow.
   * - R5
     - A unit sigma of 0.2 to 0.25 % costs about 2 dB of SNDR without element shuffling.
     - moderate
     - The main DAC unit is sized for 0.12 %; the model's tone sits at or below a third of the
       band edge; the mismatch bench estimates the unit sigma itself (unit against the array
       mean, times sqrt(7/6)).
     - ``dac_match`` (30 samples, three corners) and the model's peak SNDR (five samples).
   * - R6
     - Gates slow by 2.1 to 2.3 times at slow, so a 5 ns delay became 7.3 to 7.8 ns against
       the 7.5 ns edge of the variation box.
     - moderate
     - The delay cell is about 3.3 ns with its squaring gate, about 4.5 ns of ELD at typical.
     - Own row: ELD between 2.5 and 7.5 ns at every corner; a run at fast passives with slow
       transistors.
   * - R7
     - The kit's RC product spans +23 % at slow and -22 % at fast, outside the ±20 % box.
       On the reference paper's coefficient axis the fast corner sits at 1.42 of the box.
     - moderate
     - The design's axis is the RC product, c = c0/(1 + 0.2 Delta), and the search targets
       S >= 1.25 (never below 1.15).
     - The coefficient file records S; the model evaluates the corner's measured RC and delay.
   * - R8
     - The first op-amp's current ignored its own input capacitance (1.2 to 2.1 pF for
       0.8 mV offset sigma), which halves the feedback factor.
     - moderate
     - The first op-amp is budgeted at 0.5 mA, typical power at 2.3 mW.
     - ``int1_loop`` (GBW and phase margin at slow with the real input pair).
   * - R9
     - Thirty samples at three corners of a 220-cycle loop cost about 41 minutes on 8 cores,
       and a plain 200-cycle mean misreads the input by 0.8 mV rms.
     - moderate
     - Offset samples run at typical only, at most 120 cycles each, read by an estimator that
       corrects for the first integrator's state.
     - ``tests/test_readout.py`` (estimator with known answers); CI's recorded run time.

Review of the first whole-loop runs
-----------------------------------

The landed loop was read as waveforms and netlists, and three short loop runs were made at slow.
A second reading of the plan added three cases (C1 to C3). Each row names the test or run that
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The retimed bits fell from 1 to 0 at the falling edge of the delayed clock in 30 to 84
       of 200 cycles at slow, and the typical tone read code 7 five times with y below zero.
       The readout sampled before the drop, so ``dc`` read +15 % at slow and the offset samples
       +15 mV. ngspice had stepped over the flip-flops' clock edges, whose internal charges lie
       below the default chgtol.
     - serious
     - Solver settings from a recorded convergence study (``make convergence``,
       doc/convergence.rst), in one file that every loop bench includes, and a decision check in
       the readout.
     - Own rows ``dc_decisions``, ``tone_decisions`` and ``offset_decisions`` (no decision error);
       ``tests/test_readout.py``.
   * - L2
     - The ladder's top current source (regular-Vt PMOS, W/L = 2/4) needed 1.4 to 1.6 V, which
       left the iref cascode that draws from it no headroom. VCM sat 22 mV low in the typical
       tone and the upper thresholds were 6 to 8.5 % small. The headroom bench loaded the node
       with an lvt diode and could not see it.
     - serious
     - lvt PMOS of W/L = 16/4 and NMOS of 8/4 in the ladder's mirrors; the headroom bench loads
       iref with the real ladder.
     - Own rows ``ladder_cascode_margin`` (at least 100 mV), ``ladder_centre`` (within 3 mV)
       and ``vcm_error`` (VCM within 10 mV of VDD/2 in the running loop).
   * - L3
     - About 60 pF of DAC bias gates charged by I_u took 5 to 6 us, so RST had to be held for
       7 us and every loop run spent 140 cycles starting.
     - moderate
     - A fast-charge cell (``dac_boost``) that acts only while RST is high.
     - Own row ``powerup_ready`` (supply at 90 % to the main DAC's full-scale current within
       1 %, at most 2 us at every corner).
   * - C1
     - With R1 at the virtual ground, finite GBW also multiplies each integrator's gain by
       1/(1 + 1/(2 pi GBW R C)), about 6 % at 60 MHz for R1C1 = 42 ns. The loop model has only
       the pole, so the S printed for the box can be above the true one.
     - moderate
     - The error model (``ctdsm/model.py``) takes each integrator's gain loss from its
       op-amp's gain-bandwidth product at its load (read at 5 MHz by int1_loop and int2_loop)
       and the R and C of the rc deck, and puts the pole at the loop's crossover. An AC run of
       the closed first integrator at tt reads a gain of 0.974 against 0.9765 from the formula.
     - Row ``s_figure``, evaluated with the gain loss at every corner by the ``model`` bench.
   * - C2
     - At zero input the noise-free loop can lock into a two-level pattern with a mean code of
       zero while the resonator state x2 absorbs the first integrator's offset. An estimate
       that corrects only for the charge change then reads such an offset low.
     - moderate
     - The offset estimate adds g times the window's mean of x2 (the first integrator's own
       offset) and the quantizer-side offset (mean code less mean y over the window) through
       NTF(1).
     - ``tests/test_readout.py``: model runs with known offsets at the first integrator
       (0.8, 2 and -4 mV, read within 0.25 mV) and at the quantizer (±28.6 mV, read as NTF(1)
       of it within 0.15 mV). ``make offset-check`` plants the same in the transistor loop
       (doc/offset_check.rst): 2 mV at the first integrator reads 1.88 mV against 1.95 mV at
       the output, but 10 mV at the quantizer reads 1.61 mV against 0.99 mV.
   * - C3
     - Drivers whose gates cross low turn both NMOS switches of a unit off at every update, and
       the unit's drain then collapses.
     - moderate
     - The drivers were already cross-coupled NAND gates on the switch rail, so the higher
       gate of a pair stays above 1.0 V through an update (``dac_step``, 1.07 V at tt, 1.10 V at
       slow).
     - Own row ``dac_update_drain``: the unit drain stays above 300 mV during updates (390 mV
       at slow, 409 mV at tt), which keeps the top unit device 100 mV above its V_DSAT.

Review of the model, the quantizer and the cost of a loop run
-------------------------------------------------------------

Once every row had a figure, the landed circuit and model were read again and short runs were
made at tt. Five more cases (M1 to M5) were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The ladder's steps had been shortened toward its ends to meet the comparators' wide
       outer thresholds. That error was the StrongARMs' kickback into the 2.43 kOhm summing
       node (comparator 7 read 164.4 mV through the node's impedance and 156.7 mV through
       10 Ohm at tt), and it ran from +5.5 % at fast to +19.6 % at slow, so no fixed tap ratio
       could follow it. The shortened steps were a trim set at one corner.
     - serious
     - A static preamplifier in front of every StrongARM, so that no clocked gate sits on the
       summing node or on a ladder tap, and a ladder of equal steps again.
     - Own row ``threshold_error`` (every threshold within 5.7 mV of its ideal place at tt, slow
       and fast, with the real summer and ELD DAC on the node).
   * - M2
     - The sign-off corners pair resistors and capacitors high with -40 C and low with 85 C,
       but res_high_po's resistance rises with temperature, so RC reaches +31 % (ss, 1.62 V,
       85 C, high) and -26 % (ff, 1.98 V, -40 C, low) against the box's 20 %. At RC 0.726 the
       chosen coefficients give an MSA of 0.698, under 1/sqrt(2).
     - serious
     - None yet in the circuit. The two RC extremes are recorded through the error model, and a
       coefficient search over a box that holds them is recorded without being adopted.
     - ``make crossings`` (section RC extremes of doc/crossings.rst).
   * - M3
     - The kit's flip-flops hold about 1 fC on their internal nodes, under ngspice's default
       chgtol, so every loop run needed chgtol 1e-16 and cost about 7.3 CPU seconds a clocked
       cycle at tt. CI took 116 minutes on a clean clone.
     - serious
     - A retime flip-flop of our own (``dff``) whose storage nodes carry 5 fF of MIM capacitance,
       5 fF of MIM capacitance on every clock node that switches at the delayed clock's edge
       (the flop's inverted clock and our own CLKD inverters), and the solver settings chosen
       again by the convergence study: the default chgtol at 3.6 to 4.5 CPU seconds a cycle,
       clean over 200 dc cycles at three corners.
     - ``make convergence`` (doc/convergence.rst), the ``dff`` bench, the decision rows of every
       loop run, and CI's recorded time (README).
   * - M4
     - model_agreement compares the rms of y over 128 cycles, which is mostly the input tone. A
       c1 of 0.7 times its value moves it by 0.4 dB, and the tone's start phase alone by 0.5 dB,
       so the 1.5 dB row passes real loop errors. Its -1.13 dB was unexplained.
     - moderate
     - Own row ``replay_error_db``: the model's loop filter replays the transistors' own codes and
       input open loop, restarted from their state every 32 cycles, and y is compared cycle by
       cycle. The -1.13 dB came from reading the node inside the comparators' kickback. RST now
       falls halfway between clock edges.
     - Row ``replay_error_db`` (at most -18 dB at tt); ``tests/test_tone.py``. The bar catches
       c1 and d at 0.9 times their values and g at half and double, but not c2 at 0.9, which
       stays as a listed miss.
   * - M5
     - The model took a1, a2, b, d and the node's 0.2 V a unit from the design at every corner,
       and the ELD DAC's units had no mismatch. A d that is 10 % off moves the SNDR at -3 dBFS
       by about 1.8 dB.
     - moderate
     - The summing_node deck measures each path's gain to the node and each ELD unit's step;
       the model takes a1, a2, b, d, the ELD units and the node's scale from it.
     - ``tests/test_model.py`` (known summers, a path off, ELD units in either order); the
       model's parameter lines at every corner and sample.
   * - M6
     - At fast, slow supply ramps and 1.5 FS overloads left both op-amps' outputs at ground, VCM (their CMFB reference) sagging with them.
     - serious
     - An unloaded divider, CMREF, is their reference.
     - Rows ``ramp_code``, ``overload_recovery``; ``make recovery``.
