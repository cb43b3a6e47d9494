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

@@PARAMETERS@@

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
@@ARRAY@@

Results against the specification
----------------------------------

@@RESULTS@@
