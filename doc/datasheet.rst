Datasheet
=========

The macro is a second-order, 3-bit continuous-time delta-sigma modulator for SKY130. It
samples at 20 MHz with an oversampling ratio of 16 (625 kHz band) and delivers a 7-bit
thermometer code T every cycle. A DC input of u (full scale 1 V differential) gives a mean
code whose normalised value (2n - 7)/7 equals u. Every figure below is from a schematic
simulation of transistors (no layout is drawn yet) unless it says model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - INP, INN
     - analog in
     - Differential input around VCM, full scale ±0.5 V on each pin. Each pin sees R1
       (20 kOhm) to a virtual ground and 8.6 kOhm to the summing node.
   * - VCM
     - analog out
     - VDD/2 from a 2 x 20 kOhm divider (10 kOhm source), for the input driver
   * - VREF
     - analog in
     - 0.5 V reference, gate load only; sets the DAC current and the full scale
   * - CLK
     - digital in
     - 20 MHz; comparators sample on the rising edge
   * - RST
     - digital in
     - High clears both integrators
   * - T[7:1]
     - digital out
     - Thermometer code, T1 the lowest threshold; changes about 4 ns after a rising CLK
       edge (ELD row)

Power-up
--------

RST must be held high for at least 7 us after the supply has ramped, and the clock may run
during that time. The bias generator starts in under 1 us, but the main DAC's bias nodes
(about 24 pF on the unit gates and 36 pF on the return sources' gates, charged by I_u) and
its switch-gate rail need 5 to 6 us. The testbenches start the clock at 6.75 us and release
RST at 7 us.

Loop
----

The coefficients were chosen by S-figure selection over RC within ±20 %, excess delay Ts/10
within ±50 % and an integrator pole at 60 MHz within ±20 %: c1 = 0.8622, c2 = 0.9858,
g = 0.02028, d = 0.4050, b = 1.4050, with S = 1.251 at a guaranteed 62.25 dB and a nominal
peak SNR of 65.84 dB, MSA 0.816 and |NTF(1)| = 0.0197 (model, ``make coefficients``).

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - R1, input and DAC scale
     - 20 kOhm per side, res_high_po W = 1.41 um
   * - I_u, main DAC unit
     - VREF/(3.5 R1) = 7.14 uA
   * - C1, C2
     - 1.657 pF, 0.555 pF (cap_mim_m3_1)
   * - R2, R_g
     - 80 kOhm, 1.97 MOhm
   * - Summing node
     - 2.43 kOhm per side, 0.2 V per unit of y
   * - ELD unit
     - 2/3 I_u = 4.76 uA
   * - Ladder step
     - 28.57 mV (2 kOhm at 2 I_u)

Results
-------

From the run of ``signoff run signoff/dsm.toml`` made by ``make test`` (schematic, no
layout). Stability rows judge the phase margin of each feedback loop at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Power (mW)
     - 1.70
     - 1.14
     - 2.47
   * - First integrator loop: GBW (MHz), PM, CM PM (deg), DC gain (dB)
     - 105.6, 65.1, 62.4, 59.8
     - 86.7, 71.3, 65.3, 59.4
     - 129.0, 58.1, 59.8, 59.3
   * - Second integrator loop: GBW (MHz), PM, CM PM (deg), DC gain (dB)
     - 64.0, 75.7, 64.4, 59.0
     - 55.5, 77.1, 66.8, 58.6
     - 74.2, 74.0, 62.0, 58.7
   * - iref loop PM (deg)
     - 62.9
     - 68.3
     - 57.8
   * - Tail margin of the input pairs, int1 / int2 (mV)
     - 457 / 416
     - 238 / 198
     - 639 / 599
   * - Tail margin of the CMFB pairs, int1 / int2 (mV)
     - 341 / 341
     - 122 / 123
     - 521 / 520
   * - Excess loop delay (ns)
     - 4.06
     - 6.94
     - 2.97
   * - Summing node time constant (ns)
     - 0.64
     - 0.63
     - 0.55
   * - Main DAC unit sigma, 30 samples (%)
     - 0.106
     - 0.124
     - 0.113
   * - DC code error at -0.5, 0, +0.5 of full scale (%)
     - 0.00, 5.14, 0.14
     - 15.0, 9.43, 4.00
     - 0.86, 0.00, -0.43
   * - Longest end-code run, -6 dBFS tone (cycles)
     - 4
     -
     -

The DC row, the end-code row and the offset row (3-sigma of 71.3 mV over 30 samples at tt)
are missed. Every one of those runs shows isolated codes of 7 where the quantizer input sat
near zero, followed by the loop's recovery. A shorter loop window at slow showed the same
event with ngspice's default step control and none with chgtol = 1e-16 or a 0.2 ns step limit,
so we take most of the miss to be the simulation rather than the circuit. This has not been
shown on the full benches yet, because chgtol = 1e-16 triples their CPU time. The comparator,
ladder and clock benches (cmp_offset, cmp_speed, ladder_settle, clk_delay) and the DAC benches
dac_dc and dac_step are in the tree but no row runs them, and they were not run in this run.
