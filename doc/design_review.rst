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
       (0.81 V at slow). The lvt PMOS input pair (|Vth| 0.66 to 0.71 V at ss, -40 C) was left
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
     - ``dc`` starts from a supply ramp with RST high and releases it at 7 us.
   * - R3
     - The resonator leaves a finite loop gain at DC, NTF(1) = g/(1 + g(1 + d)), so the
       quantizer-side offset and the mean quantization error reach the output. With g near
       0.2 the DC row was missed by up to 1.4 % of full scale.
     - serious
     - |NTF(1)| <= 0.02 is a fourth requirement of the coefficient search, b = 1 + d stays,
       and the offset is measured on the closed loop.
     - ``tests/test_coefficients.py`` (chosen set meets |NTF(1)| <= 0.02); ``offset`` bench.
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
