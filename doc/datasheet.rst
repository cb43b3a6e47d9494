Datasheet
=========

The macro is a second-order, 3-bit continuous-time delta-sigma modulator for SKY130. It
samples at 20 MHz with an oversampling ratio of 16 (625 kHz band) and delivers a 7-bit
thermometer code T every cycle, which a small logic block (``rtl/dsm_digital.sv``) turns into a
registered 3-bit code with an overload flag. A DC input of u (full scale 1 V differential) gives
a mean code n whose normalised value (2n - 7)/7 equals u.

Parameters
----------

Unless a row says otherwise, a figure is from the run of ``signoff run signoff/dsm.toml`` that
``make test`` makes (the CI run of a clean clone of commit 3655e5e, which ended in
``SIGNOFF PASS``), on the schematic of every block except the main DAC's unit array, which is the
extracted layout (capacitance only). The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low), and
the RC extremes slow_hot (ss, 1.62 V, 85 C, high) and fast_cold (ff, 1.98 V, -40 C, low).
Mismatch figures are 30 fixed-seed samples, and five for the model. Rows marked model come from
the error model (``ctdsm/model.py``) with block parameters that its own decks simulated at the
same corner and sample; every other row is from transistors.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Bench
   * - Peak SNDR in 625 kHz, worst of the box's corners and the measured point (dB, limit 57), model
     - 60.32 (62.81)
     - 59.10 (63.11)
     - 60.23 (63.34)
     - model, worst of five samples (no mismatch)
   * - S-figure over the declared box at the measured GBW and delay (limit 1), model
     - 1.131
     - 1.101
     - 1.026
     - model
   * - Model against transistors, quantizer-input rms of the -6 dBFS tone (dB, limit ±1.5)
     - +0.11 (model -8.63, transistors -8.74)
     -
     -
     - tone
   * - Replay of the transistors' codes and input through the model's loop filter, restarted from their state every 32 cycles, rms of the y difference against rms of y - u (dB, own limit -18)
     - -21.24
     -
     -
     - tone
   * - DC code error at -0.5, 0, +0.5 of full scale (%, limit ±1)
     - 0.57, 0.00, -0.71
     - 0.43, 0.00, -0.43
     - 0.71, 0.00, -0.57
     - dc, 200 cycles
   * - Decision errors in the dc runs (limit 0)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - dc
   * - Code error over the first 60 cycles at +0.5 after a 100 us supply ramp (%, own limit ±1)
     - -0.95
     - -0.48
     - -0.48; -0.48 at 1.62 V
     - dc; powerup_ramp at 1.62 V
   * - Settled code error at +0.5 after 1 us at -1.5 and +1.5 of full scale (%, own limit ±1)
     -
     -
     - -0.01, +0.17 (no decision error)
     - overload
   * - Longest end-code run, -6 dBFS tone at 390.6 kHz (cycles, limit 2)
     - 0
     - 
     - 
     - tone, 128 cycles
   * - Input offset, 30 samples, mean ± 3 sigma (mV, limit ±5)
     - -0.41 ± 4.24
     - 
     - 
     - offset
   * - Power (mW, limit 5 at tt)
     - 2.29
     - 1.48
     - 3.30
     - power; slow and fast from the CI run of 9099ebb (same circuit)
   * - VCM against VDD/2 in the running loop, at -0.5, 0, +0.5 (mV, own limit ±10)
     - -1.41, -1.40, -1.41
     - 0.27, 0.28, 0.27
     - -3.17, -3.16, -3.17
     - dc
   * - Summing node common mode against VCM (mV, own limit ±20)
     - -0.23
     - 0.26
     - -0.75
     - dc, all three inputs
   * - Ready after power-up (us, limit 2)
     - 1.13
     - 1.65
     - 0.95
     - powerup
   * - First integrator loop: GBW (MHz), PM, CM PM (deg), DC gain (dB)
     - 105.6, 65.1, 60.9, 59.8
     - 86.6, 71.3, 63.9, 59.4
     - 129.0, 58.1, 59.1, 59.3
     - int1_loop
   * - Second integrator loop: GBW (MHz), PM, CM PM (deg), DC gain (dB)
     - 64.0, 75.7, 62.8, 59.0
     - 55.5, 77.1, 65.2, 58.6
     - 74.2, 74.0, 61.3, 58.7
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
     - 420 / 420
     - 184 / 184
     - 616 / 615
     - headroom
   * - Ladder cascode margin (mV) / string centre against VCM (mV)
     - 600 / -0.14
     - 345 / -0.24
     - 744 / -0.02
     - headroom
   * - Excess loop delay, CLK to DAC current at 50 % (ns)
     - 4.27
     - 7.11
     - 3.12
     - eld
   * - Summing node time constant (ns)
     - 0.68
     - 0.76
     - 0.59
     - node_tau
   * - Worst threshold error, no mismatch, real summer and ELD DAC on the node (mV, own limit ±5.7)
     - +0.20
     - +1.26
     - -1.08
     - threshold_error
   * - Lowest unit drain during a DAC update (mV, limit 300)
     - 407
     - 388
     - 415
     - dac_step
   * - Main DAC unit sigma, 30 samples, extracted array (%)
     - 0.130
     - 0.157
     - 0.114
     - dac_match
   * - Comparator offset sigma at the summing node, 30 samples (mV)
     - 3.34
     - 
     - 
     - cmp_offset
   * - First op-amp offset sigma, 30 samples (mV)
     - 0.66
     - 
     - 
     - ota_offset
   * - In-band input-referred noise, .noise estimate (uV rms)
     - 65.4
     - 66.7
     - 62.4
     - model (noise deck)
   * - Output logic: testbench mismatches / unknown outputs after reset (limit 0)
     - 0 / 0
     -
     -
     - logic
   * - Output logic, routed: worst setup / hold slack at the slow and fast Liberty (ns)
     - slow: 35.37 / 0.89; fast: 39.34 / 0.28
     -
     -
     - flow
   * - Output logic, routed: violations left by the router (limit 0)
     - 0
     -
     -
     - flow

At the RC extremes the model's worst peak SNDR of five samples is 57.48 dB at slow_hot (sample
2; 62.70 dB without mismatch) and 59.14 dB at fast_cold (63.31 dB), and S is 1.107 and 1.010.
The peak SNDR row holds in all 25 mismatch samples; the stretch row of 60 dB is missed in six
of them (57.48 dB at worst), and the stretch S of 1.2 at every corner (1.01 at fast_cold). The
stability, start-up, tail-margin and ladder rows also run at the RC extremes and hold there; the
op-amps' CM phase margins are lowest at fast_cold (58.5 and 60.2 degrees).

Curves
------

SNDR against input amplitude in the model with the typical corner's block parameters, at the
measured point and at the worst corner of the declared box (``python3 -m ctdsm.curves``, as
``make curves`` runs it, on the model run at tt without mismatch of the CI run of 70b2cde). The transistor tone runs 128 cycles, too few for an in-band SNDR, so
it appears in the table above by its quantizer-input rms against the model's instead of as a
point here.

.. image:: sndr_tt.png

Output code and spectrum of the transistor loop at tt with a -6 dBFS tone (``make run``; the
picture is from the tone run of the CI run of commit 70b2cde):

.. image:: tone_tt.png

The magnitude of the NTF over the eight corners of the declared box, with the typical corner's GBW and delay at its
centre (``make curves``, model):

.. image:: ntf_box.png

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
     - VDD/2 from a 2 x 20 kOhm divider (10 kOhm source), for the input driver. The summing
       node's resistors load it, so the op-amps take their common-mode reference from a
       divider of their own (CMREF, inside the macro)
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
   * - CODE[2:0]
     - logic out
     - Count of ones of T, registered on the next rising CLK edge
   * - OVL
     - logic out
     - High from the third consecutive CODE at the same end (0 or 7) while it holds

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
not in CI). A pulse of RST shorter than 2 us upsets the bias nodes (a 200 ns pulse left the DAC
current 16 % low at its release), so a system that resets the modulator must hold RST for 2 us.

The loop starts from supply ramps of 3 us to 1 ms. At fast (ff, 85 C, resistors and capacitors
low) with 1.62, 1.80 and 1.98 V, ramps of 3, 10, 30 and 100 us and 1 ms, and at tt, slow,
slow_hot, fast_cold and ss, -40 C, 1.62 V with resistors and capacitors low, a 100 us ramp, each
with RST high until 2.025 us after the ramp and the clock stopped until 75 ns before, read a
code error of -0.95 to 0.00 % of full scale at the +0.5 input, the mean of the 60 cycles from 5
cycles after the release, with no decision error (``make recovery``, doc/recovery.rst, schematic with the
extracted DAC array, circuit of 3655e5e). Ramps outside that span were not run.

The dc testbenches ramp the supply over 100 us and release RST 2.025 us after the ramp's end.
The other loop testbenches ramp it in 200 ns and release RST 2.025 us after its start. The clock
starts 75 ns before the release (275 ns in the tone testbench), so RST falls halfway between
two rising edges.

Operation
---------

The loop filter is a feed-forward chain of two active-RC integrators with a resonator g from
the second back into the first. A resistor network sums both integrator outputs, the input
(weight b = 1 + d, so that the STF is one at DC) and the direct ELD DAC at the quantizer's
summing node, 0.2 V per unit of y. Seven comparators (a static preamplifier and a StrongARM)
on a res_high_po ladder decide on CLK's rising edge, seven flip-flops of our own (``dff``, a
static master-slave pair with 5 fF on each storage node) retime their decisions on a clock
delayed by about 3.5 ns, and the retimed code drives two NRZ
current-steering DACs: the main DAC into the first integrator's virtual grounds and the ELD
DAC into the summing node. The excess loop delay from CLK to the main DAC's current is 3 to
7 ns over the corners.

An input beyond the MSA (0.82 of full scale) saturates the quantizer, and the loop recovers
once the input returns. The largest overload run, 1 us at -1.5 or +1.5 of full scale from
running at +0.5 and then +0.5 again, recovers at tt, slow, fast, slow_hot and fast_cold: the
settled code error of the 30 cycles from 10 cycles after it is -0.41 to +0.40 % of full scale,
with no decision error (``make recovery``, doc/recovery.rst, schematic with the extracted DAC
array, circuit of 3655e5e). Larger overloads were not run. A stopped clock leaves the DAC at its last code and the integrators run
to their rails; a reset starts the loop again from zero state.

Output logic
------------

``dsm_digital`` counts the ones of T rather than decoding the highest one, so a bubble in the
thermometer code costs one LSB and no more. CODE is registered on the rising CLK edge that
follows the comparators' decision, one cycle after T. OVL rises together with the third
consecutive CODE of 0, or of 7, and falls with the first CODE that differs. A jump straight
from one end to the other starts a new count. RST is synchronous and clears CODE, OVL and the
run count on the next edge.

.. list-table::
   :header-rows: 1

   * - Cycle
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - CODE
     - 7
     - 7
     - 7
     - 7
     - 0
     - 3
   * - OVL
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0

The testbench (``tb/dsm_digital_tb.sv``) plays six code records of the loop model from
tests/cases (a -6 dBFS tone, overload, DC near both ends, thermometer bubbles and a reset in the
middle of a run, 2,688 cycles, written by ``make records``) and checks CODE and OVL in every
cycle against its own reference model and CODE against the record's count. The reset test
starts the design and its inputs unknown and fails on any unknown output after one cycle of
RST. ``make logic`` runs both in Icarus.

``flow/run.sh`` takes the RTL through the stock OpenROAD flow on sky130hd (``make flow``): a
50 x 50 um die, CLK at 20 MHz, T valid from 8 ns after the edge (input delay 2.5 to 8 ns), CODE
and OVL with a 10 ns output delay, and a 5 % derate. The flow repairs at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners; ss at 1.60 V is slower cold
than hot, and ff is fastest cold. The routed block has 66 cells (6 flip-flops) in its 40 x 40 um
core, and the script times it once at each corner from the final database and its
parasitics. The worst hold path runs between the run counter's flip-flops at fast.

Loop coefficients and sizing
----------------------------

The coefficients were chosen by S-figure selection over RC within ±20 %, excess delay Ts/10
within ±50 % and an integrator pole at 60 MHz within ±20 %: c1 = 0.8622, c2 = 0.9858,
g = 0.02028, d = 0.4050, b = 1.4050, with S = 1.251 at a guaranteed 62.25 dB and a nominal
peak SNR of 65.84 dB, MSA 0.816 and ``|NTF(1)|`` = 0.0197 (model, ``make coefficients``). At each
corner the error model evaluates S again with the measured GBW (see below).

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
   * - Ladder steps from the centre
     - 27.6, 26.4 and 23.6 mV (1.93, 1.85 and 1.65 kOhm at 2 I_u)

Error model
-----------

``ctdsm/model.py`` runs the loop at its sampling instants, exactly between them, with every
error of the circuit that a short block deck can measure at the corner and mismatch sample that
signoff sets (``make model`` at tt). An active-RC integrator on an op-amp of gain-bandwidth GBW
and DC gain A0, with feedback factor beta at high frequency, has

    H(s) = -1/(s RC) x 1/(1 + 1/(2 pi GBW RC) + s/(2 pi beta GBW))

and a pole at 1/(A0 RC), so each coefficient is scaled by its RC against the design and by the
gain loss 1/(1 + 1/(2 pi GBW RC)), each integrator gets a pole at beta GBW (its loop's
crossover) and a leak of Ts/(A0 RC) per cycle. An AC run of the closed first integrator at tt
reads a gain of 0.974 against 0.9765 from this formula; with the crossover in place of GBW the
formula would give 0.957.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - tt
     - slow
     - fast
   * - R1 C1 and R2 C2 against the design
     - rc
     - 0.999, 0.999
     - 1.232, 1.237
     - 0.784, 0.780
   * - Resonator g against the design (R1/R_g)
     - rc
     - 1.000
     - 1.026
     - 0.973
   * - Op-amp GBW at its load, int1 / int2 (MHz, read at 5 MHz)
     - int1_loop, int2_loop
     - 199.6 / 142.9
     - 149.3 / 109.9
     - 270.8 / 189.7
   * - Loop crossover (the pole), int1 / int2 (MHz)
     - int1_loop, int2_loop
     - 105.6 / 64.0
     - 86.6 / 55.5
     - 129.0 / 74.2
   * - Gain loss, int1 / int2
     - (formula)
     - 0.9765 / 0.9755
     - 0.9745 / 0.9743
     - 0.9779 / 0.9764
   * - Op-amp DC gain at its load, int1 / int2 (dB)
     - int1_loop, int2_loop
     - 59.8 / 59.0
     - 59.4 / 58.6
     - 59.3 / 58.7
   * - Excess loop delay, clock from 50 ns, fifth edge (ns)
     - eld
     - 4.08
     - 6.82
     - 3.02
   * - Main DAC gain against VREF/(3.5 R1)
     - dac_units
     - 0.9978
     - 0.9967
     - 0.9981
   * - Outer thresholds, comparators 1 and 7 (mV, ideal ±171.4; signoff sim at 59b95b0)
     - thresholds
     - ±172.1
     - ±171.1
     - ±172.9
   * - In-band input-referred noise (uV rms)
     - noise
     - 65.4
     - 66.7
     - 62.4
   * - ``|NTF(1)|`` at the measured point
     - (model)
     - 0.0197
     - 0.0202
     - 0.0192

The S-figure is found by the search of ``make coefficients`` over the declared box (RC within
±20 % of the design, delay within ±50 %, GBW within ±20 %), centred on the measured delay and
GBW; the pole and the gain loss both follow GBW. The S of the box around Ts/10 is printed too
(``s_figure_nominal_delay``: 1.135, 1.093 and 1.148). The measured resistor ratios and DC gain
stay out of S, as they were out of the search: at slow the resonator resistor (W = 0.35 um)
spreads 2.6 % less than the input resistor (W = 1.41 um), which puts ``|NTF(1)|`` at 0.0202, just
past the search's bound of 0.02. That bound guards the mean code, which the dc rows meet on
transistors at slow.

The peak SNDR is the smallest, over the measured point and the eight corners of the box, of the
largest SNDR over tones of -6 to 0 dBFS at 202.6 kHz (bin 83 of 8192, below a third of the band
edge). Each run has 512 settling cycles and 8192 measured ones, a Hann window, this sample's
seven DAC units and seven thresholds, and the in-band noise as a held white input from a fixed
seed. The noise is a .noise estimate: the integrator with the DAC held at four ones, 20 Hz to
625 kHz. The kit's res_high_po makes its 4kT/R in .noise on this machine (ngspice 45 ignores
the model's isnoisy = 0), which the deck checks on the input resistors before it prints. At tt
the DAC units take 59 % of the noise power, the reference current 14 %, the DAC return sources
11 %, the input resistors 10 % and the op-amp 7 %.

The thresholds deck finds each comparator's threshold with a bracket on a DC input at the summing
node, with the real ladder and clock, closed to 40 uV by a secant on the StrongARM's decision time.

Quantizer
---------

Each comparator is a static preamplifier in front of a StrongARM. The preamplifier's signal
pair (YP, YN) and reference pair (two ladder taps) sit on fixed tails mirrored from the ladder's
ILN diode, about 23 uA each at tt, and sum their currents into two 20 kOhm loads. The StrongARM's
own pair reads the two loads. No clocked gate sits on the summing node or on a tap, so the
kickback that used to pull the node's common mode down during the decision is gone, and the
fixed tails give both pairs the same gm whatever their common mode (doc/failures.rst). The ladder
has six equal steps of 2 kOhm, so the taps sit at (k - 4) x 400/7 mV.

The threshold error deck (``benches/threshold_error.sp``) measures the seven thresholds with the
summer and the ELD DAC on the node, driven from the input and the two integrator outputs through
50 Ohm, and reads each threshold as the node's own differential voltage. The figures below are
``signoff sim`` runs of the schematic at commit 59b95b0, without mismatch unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - slow
     - fast
   * - Worst threshold error, signed (mV, limit ±5.7)
     - threshold_error
     - -0.19
     - +1.26
     - +1.08
   * - Summing node time constant (ns, limit 1)
     - node_tau
     - 0.68
     - 0.76
     - 0.59
   * - Comparator offset sigma, 30 samples (mV, limit 5.71)
     - cmp_offset
     - 3.34
     -
     -
   * - Decision time at 1 mV from CLKB (ns)
     - cmp_speed
     -
     - 0.69
     - 0.45
   * - Preamplifier gain / group delay at 10 MHz (ns)
     - (AC run, scratch)
     - 2.28 / 0.41
     - 2.06 / 0.50
     -
   * - Modulator power (mW, limit 5)
     - power
     - 2.24
     -
     -

The ELD deck reads 4.21, 7.10 and 3.11 ns at tt, slow and fast in the CI run of 70b2cde, with
the retime flip-flops of our own, and the ladder settling deck reads the top threshold 0.16 mV
from its own taps at tt (``signoff sim`` at 59b95b0).

The preamplifier's delay adds to the loop's excess delay, and the ELD deck does not see it,
because it measures from the CLK pin to the DAC's current. At slow the two together are about
7.6 ns against the box's 7.5 ns. The transistor loop benches of the CI run (dc, tone, offset and
power at their corners) ran with the preamplifiers and show no decision error.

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

Every row of the specification meets its limit at the corners and samples it names, and
signoff/pending is empty. The peak SNDR row's worst sample, 57.48 dB at slow_hot, is 0.48 dB
over its limit, and the model's sample figures move by about half a dB with microvolts in its
inputs (Design failures, Cost of CI, fourth part). The crossings of the ranges
(doc/crossings.rst, run on the circuit of b80d0eb, before the op-amps took CMREF) met every row
apart from the first op-amp's phase margin at ff, 85 C and 1.62 V (58.4 degrees), which the
specification states at the slow corner only; they were not run again on this circuit. The
preamplifiers' delay is not in the excess loop delay row, and it puts the loop's delay at slow
just over the S-figure box. The model's DAC step comes about 0.16 ns earlier than the
transistors', and its integrators' delays are taken from their loops' crossovers rather than
their closed-loop response (Design failures, Replay of the loop filter). CI took 67 minutes in
the clean-clone run of 3655e5e, over its hour, and 53 minutes (389 CPU minutes) in that of
04a8147, whose circuit and benches are the same (Design failures, Cost of CI, fourth part).
The model's ``|NTF(1)|`` reads 0.0201 at slow against the coefficient search's bound of 0.02.
