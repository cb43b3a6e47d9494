Datasheet
=========

The macro is a second-order, 3-bit continuous-time delta-sigma modulator for SKY130. It
samples at 20 MHz with an oversampling ratio of 16 (625 kHz band) and delivers a 7-bit
thermometer code T every cycle. A DC input of u (full scale 1 V differential) gives a mean
code whose normalised value (2n - 7)/7 equals u.

Parameters
----------

Unless a row says otherwise, a figure is from the run of ``signoff run signoff/dsm.toml`` that
``make test`` makes, on the schematic of every block except the main DAC's unit array, which is
the extracted layout (capacitance only). The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V,
-40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low).
Mismatch figures are 30 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Bench
   * - DC code error at -0.5, 0, +0.5 of full scale (%, limit ±1)
     - 0.57, 0.00, -0.43
     - 0.57, 0.00, -0.43
     - 0.57, 0.00, -0.71
     - dc, 200 cycles
   * - Decision errors in the dc runs (limit 0)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - dc
   * - Longest end-code run, -6 dBFS tone at 390.6 kHz (cycles, limit 2)
     - 0
     - 
     - 
     - tone, 128 cycles
   * - Quantizer-input rms of that tone (dB of full scale)
     - -7.72
     - 
     - 
     - tone
   * - Input offset, 30 samples, mean ± 3 sigma (mV, limit ±5)
     - -0.17 ± 4.27
     - 
     - 
     - offset
   * - Power (mW, limit 5 at tt)
     - 1.70
     - 1.15
     - 2.46
     - power
   * - VCM against VDD/2 in the running loop (mV)
     - -2.3
     - 0.6
     - -5.5
     - power
   * - Summing node common mode against VCM (mV)
     - -0.45
     - 0.34
     - -1.30
     - power
   * - Ready after power-up (us, limit 2)
     - 1.13
     - 1.65
     - 0.95
     - powerup
   * - First integrator loop: GBW (MHz), PM, CM PM (deg), DC gain (dB)
     - 105.6, 65.1, 60.8, 59.8
     - 86.6, 71.3, 63.8, 59.4
     - 129.0, 58.1, 58.9, 59.3
     - int1_loop
   * - Second integrator loop: GBW (MHz), PM, CM PM (deg), DC gain (dB)
     - 64.0, 75.7, 62.7, 59.0
     - 55.5, 77.1, 65.2, 58.6
     - 74.2, 74.0, 61.2, 58.7
     - int2_loop
   * - iref loop phase margin (deg)
     - 62.9
     - 68.3
     - 57.8
     - iref_loop
   * - Bias start-up to 95 % (us)
     - 0.61
     - 0.72
     - 0.54
     - startup
   * - Tail margin of the input pairs, int1 / int2 (mV)
     - 457 / 415
     - 238 / 196
     - 639 / 598
     - headroom
   * - Tail margin of the CMFB pairs, int1 / int2 (mV)
     - 421 / 421
     - 184 / 185
     - 616 / 615
     - headroom
   * - Ladder cascode margin (mV) / string centre against VCM (mV)
     - 600 / -0.14
     - 345 / -0.24
     - 744 / -0.02
     - headroom
   * - Excess loop delay, CLK to DAC current at 50 % (ns)
     - 4.06
     - 6.86
     - 2.97
     - eld
   * - Summing node time constant (ns)
     - 0.64
     - 0.70
     - 0.55
     - node_tau
   * - Lowest unit drain during a DAC update (mV, limit 300)
     - 409
     - 389
     - 415
     - dac_step
   * - Main DAC unit sigma, 30 samples, extracted array (%)
     - 0.130
     - 0.157
     - 0.114
     - dac_match
   * - Comparator offset sigma at the summing node, 30 samples (mV)
     - 4.74
     - 
     - 
     - cmp_offset
   * - First op-amp offset sigma, 30 samples (mV)
     - 0.77
     - 
     - 
     - ota_offset

The peak SNDR and the S-figure at the measured GBW come from the error model, which is not built
yet; the S-figure of 1.251 above is the coefficient search's at the 60 MHz design pole.

Output code and spectrum of the transistor loop at tt with a -6 dBFS tone (``make run``):

.. image:: tone_tt.png

The drawn main DAC unit array (``make picture``):

.. image:: dac_array.png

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
     - High clears both integrators and charges the DAC bias nodes
   * - T[7:1]
     - digital out
     - Thermometer code, T1 the lowest threshold; changes about 4 ns after a rising CLK
       edge (ELD row)

Power-up and reset
------------------

RST must be high while the supply ramps and for 2 us after it, and for 2 us every time it is
asserted later. While RST is high the cell ``dac_boost`` steers iref's two reference currents
into 1:12 mirrors that charge the main DAC's unit gates (about 24 pF) and its return sources'
gates (about 36 pF), each next to eleven devices matched to the reference diode, so that the
nodes settle at their own operating points. When RST falls the boost is cut off and draws
nothing. The main DAC's full-scale current is within 1 % of its final value 0.94 to 1.66 us
after the supply reaches 90 % at the three corners (``powerup`` bench, schematic). Under
mismatch this spreads: in six samples at tt it took 1.08 to 2.48 us, because the node is let go
up to 2 % off and settles with its own 0.37 us time constant (a scratch run of the same bench,
not in CI). The testbenches start the clock at 1.75 us and release RST at 2 us. A pulse of RST
shorter than 2 us upsets the bias nodes (a 200 ns pulse left the DAC current 16 % low at its
release), so a system that resets the modulator must hold RST for 2 us.

Operation
---------

The loop filter is a feed-forward chain of two active-RC integrators with a resonator g from
the second back into the first. A resistor network sums both integrator outputs, the input
(weight b = 1 + d, so that the STF is one at DC) and the direct ELD DAC at the quantizer's
summing node, 0.2 V per unit of y. Seven StrongARM comparators on a res_high_po ladder decide
on CLK's rising edge, seven kit flip-flops retime their decisions on a clock delayed by about
3.4 ns, and the retimed code drives two NRZ current-steering DACs: the main DAC into the first
integrator's virtual grounds and the ELD DAC into the summing node. The excess loop delay from
CLK to the main DAC's current is 3 to 7 ns over the corners.

An input beyond the MSA (0.82 of full scale) saturates the quantizer, and the loop recovers
once the input returns. A stopped clock leaves the DAC at its last code and the integrators run
to their rails; a reset starts the loop again from zero state.

Loop coefficients and sizing
----------------------------

The coefficients were chosen by S-figure selection over RC within ±20 %, excess delay Ts/10
within ±50 % and an integrator pole at 60 MHz within ±20 %: c1 = 0.8622, c2 = 0.9858,
g = 0.02028, d = 0.4050, b = 1.4050, with S = 1.251 at a guaranteed 62.25 dB and a nominal
peak SNR of 65.84 dB, MSA 0.816 and |NTF(1)| = 0.0197 (model, ``make coefficients``). The model
does not yet include the integrator gain lost to finite GBW, so S is not yet evaluated at the
measured GBW (open in signoff/pending).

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

Main DAC unit array
-------------------

The seven units and the reference, each two nfet_01v8 of W = 20 um and L = 12 um in series,
sit in a 4 x 4 common-centroid core (``layout/dac_array.tcl``): each unit's upper and lower
device lie at mirror points about the centre, so every centroid is on it. A ring of 20 dummies
surrounds the core, the five level-shift resistors sit at the side, and a metal-3 mesh ties the
substrate taps into one VSS. The array is 188.1 x 72.6 um (13,721 um2), passes the kit's
KLayout deck and Magic's full rules with no error, and matches its schematic in LVS (25
devices, 9 ports). Extraction adds 18 to 30 fF on each unit output and 437 fF on the gate line.

.. list-table::
   :header-rows: 1

   * - Unit sigma, 30 samples (%)
     - Schematic
     - Extracted
   * - tt
     - 0.094
     - 0.130
   * - slow
     - 0.113
     - 0.157
   * - fast
     - 0.083
     - 0.114

The extracted array draws four fingers a unit and 40 dummy fingers, so the same seed draws
other numbers than on the schematic. At 100 samples and tt, with an earlier form of the bench
that also held the steering switches, the two read 0.115 and 0.124 %, so most of the
difference is sampling.

Open items
----------

The rows that the specification gives the model (peak SNDR at the worst corner of the box, the
S-figure at the measured GBW and the model's agreement with the transistors) and the rows of
the output logic are open, because neither is built yet; signoff/pending lists them. Every
transistor row above meets its limit at the corners it names. The crossings of the ranges
(doc/crossings.rst) meet every row too, apart from the first op-amp's phase margin at ff, 85 C
and 1.62 V (58.4 degrees), which the specification states at the slow corner only and which
keeps the 45 degrees of the integrator's stability row there.
