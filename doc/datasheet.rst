=================
halquad datasheet
=================

24 to 40 GHz dual-beam active phase shifter, IHP SG13G2

1. Description
==============

halquad is a receive phase shifter for one channel of a 5G handset phased array. One differential input drives a degenerated cascode buffer and a two-stage RC polyphase filter, whose four outputs feed the I and Q Gilbert cells of two vector modulators. Shunt inductors across the filter outputs resonate the load of both modulators. Each beam sums its I and Q cells in a common-base combiner that drives a 100 ohm differential load, and each cell is steered by a sign-magnitude current DAC through diode loads. Both beams have 32 states of 11.25 degrees, set independently through code pins, and share one state-to-code table per band.

The signal path and the control path are shown below.

::

                  +--------+   +-----------------------+  IP QP IN QN  +------------------+   +-------------+
    RFIN_P/N ---->| hq_buf |-->| hq_core               |--------+----->| hq_vm, beam A    |-->| L, 100 ohm  |--> OUTA_P/N
    100 ohm EMF   | 6 mA   |   | filter 200 ohm,       |  taps  |      | quads, combiner  |   +-------------+
                  +--------+   | poles 25.5, 42.5 GHz  |<-- Lsh |      +------------------+
                               | 8 input pairs         |        +----->| hq_vm, beam B    |-->| L, 100 ohm  |--> OUTB_P/N
                               +-----------------------+               +------------------+   +-------------+
     AI AQ BI BQ [4:0] ---> 4 x hq_dac (sign + 4 bits) ---> diode loads ---> quad control voltages
     IREF 100 uA ---------> hq_bias ---> tail and DAC references, VB_IN, VB_BUF, VB_CAS, VREF_D, VCASN

The input pairs of both modulators run at constant current, so the load that a beam puts on the shared filter moves only a little with its code (the model's load term, section 5). The filter and the 32 input-pair HBTs form the drawn core (section 6). The buffer, modulators, DACs and bias block are schematic transistors in every transistor-level figure of this datasheet.

2. Ports and supplies
=====================

2.1 Pins
--------

The pins of the top cell are listed in the following table.

======================  ======  ===========================================================================
Pin                     Type    Function
======================  ======  ===========================================================================
RFIN_P, RFIN_N          input   RF input, AC-coupled (0.5 pF) to the buffer bases, not terminated
OUTA_P, OUTA_N          output  beam A, combiner collectors fed from VCC by a 1.3 nH centre-tapped inductor
OUTB_P, OUTB_N          output  beam B, as beam A
AI4 to AI0, AQ4 to AQ0  input   beam A codes of the I and Q cells (section 3)
BI4 to BI0, BQ4 to BQ0  input   beam B codes of the I and Q cells
IREF                    input   100 uA reference current into the pin
VCC                     supply  3.3 V main supply
VDD_LV                  supply  1.2 V supply of the DAC switches and level of the code pins
GND                     ground  common ground and substrate
======================  ======  ===========================================================================

The four inductors (two filter shunts of 550 pH and two output inductors of 1.3 nH) are lumped models with a Q of 10 and lie outside the drawn core.

2.2 Operating conditions
------------------------

The sign-off rows are judged at the five corners of the following table, unless a row names fewer. The slow corners use the kit's worst-case resistors, capacitors and HBTs (wcs) and the fast corners its best-case ones (bcs).

=========  =======  =========  ==========  ===========
Corner     Process  VCC (V)    VDD_LV (V)  Temp. (C)
=========  =======  =========  ==========  ===========
tt         tt       3.3        1.2         27
slow_cold  ss       3.135      1.08        -40
slow_hot   ss       3.135      1.08        85
fast_cold  ff       3.465      1.32        -40
fast_hot   ff       3.465      1.32        85
=========  =======  =========  ==========  ===========

VDD_LV must be present whenever VCC is, so it is applied with or before VCC and removed with or after it. With VCC up and VDD_LV absent, each IDAC line from the bias block to a DAC rises towards VCC across the gates of the DACs' 1.2 V NMOS devices.

2.3 Test conditions
-------------------

The channel testbench applies the conditions below, which hold for every figure unless a figure says otherwise.

==================  =====================================================================
Item                Condition
==================  =====================================================================
Source              100 ohm differential, 50 ohm a side, one EMF driving both sides
Load                100 ohm differential across each beam's output pins
Reference           100 uA current source into IREF
Code pins           static sources at 0 V or VDD_LV, each through 1 kohm
Noise figure        source at 290 K, source and load resistors noiseless in .noise
Voltage gain        20 log of V(out) / V(in), differential, from the input pins to the load
==================  =====================================================================

3. Code interface
=================

3.1 Codes
---------

Each of the four cells (AI, AQ, BI, BQ) takes a 5-bit sign-magnitude code. Bit 4 is the sign and bits 3 to 0 are a binary magnitude, so a cell spans codes -15 to +15. A magnitude of 0 splits the cell's DAC current evenly between its two control lines whatever the sign bit. The pins are static and are read at DC, with no clock or latch.

The bits of one cell are assigned as follows.

===  ==================  ================================
Bit  Pins                Meaning
===  ==================  ================================
4    AI4, AQ4, BI4, BQ4  sign, high for a negative code
3    AI3, AQ3, BI3, BQ3  magnitude, weight 8
2    AI2, AQ2, BI2, BQ2  magnitude, weight 4
1    AI1, AQ1, BI1, BQ1  magnitude, weight 2
0    AI0, AQ0, BI0, BQ0  magnitude, weight 1
===  ==================  ================================

A positive code draws more DAC current from the cell's positive control line, so its switching quad passes more of the positive input-pair current to the combiner's positive input. The cell's gain grows with the magnitude of its code.

3.2 States
----------

A state s (0 to 31) of a beam stands for a phase of s times 11.25 degrees and is set by an I code and a Q code from the table of its band. One table serves both beams, and each beam takes its own state. The tables were chosen once at typical by the code chooser (`make codes`) and are used at every corner with no per-part trim. States 16 to 31 are states 0 to 15 with both codes negated.

The following table gives the codes of each state and the phase and gain that beam A reaches with them. The codes are those of codes/table_28.csv and codes/table_39.csv. Phase (measured from state 0) and gain come from the sweep_phase bench at tt, run by `signoff sim signoff/halquad.toml sweep_phase --corner tt --samples 0` on 2026-12-20 in `make plots`, with schematic blocks and the extracted core. Beam B differs from beam A by at most 0.08 degrees and 0.004 dB in that run.

.. table:: State tables, beam A at tt (phase in degrees, gain in dB)

   =====  ======  =====  =====  =========  ========  =====  =====  =========  ========
   State  Phase   I, 28  Q, 28  Phase, 28  Gain, 28  I, 39  Q, 39  Phase, 39  Gain, 39
   =====  ======  =====  =====  =========  ========  =====  =====  =========  ========
       0    0.00     12      1       0.00      2.12     12      2       0.00     -1.66
       1   11.25     12      4      12.46      2.40     14      6      11.97      0.53
       2   22.50     11      6      23.14      2.04     11      7      22.88     -1.40
       3   33.75     11      9      34.87      3.16     11     10      33.93     -0.17
       4   45.00      9     10      45.49      2.61      8     10      44.62     -1.64
       5   56.25      7     11      56.29      2.46      6     11      55.60     -1.68
       6   67.50      5     13      68.12      3.53      4     13      67.32     -0.52
       7   78.75      2     13      79.04      3.14      1     13      78.57     -0.80
       8   90.00     -1     13      90.20      3.07     -2     13      89.96     -0.75
       9  101.25     -4     13     101.32      3.33     -5     13     101.11     -0.35
      10  112.50     -6     11     113.54      2.17     -7     11     113.33     -1.31
      11  123.75     -9     11     124.90      3.32    -10     11     124.07     -0.06
      12  135.00    -10      9     135.21      2.77    -10      8     134.44     -1.54
      13  146.25    -13      8     147.07      4.35    -13      7     146.00      0.17
      14  157.50    -13      5     157.36      3.62    -13      4     156.56     -0.46
      15  168.75    -14      2     168.68      4.05    -14      1     167.94      0.08
      16  180.00    -12     -1     180.00      2.12    -12     -2     180.00     -1.66
      17  191.25    -12     -4     192.46      2.40    -14     -6     191.97      0.53
      18  202.50    -11     -6     203.14      2.04    -11     -7     202.88     -1.40
      19  213.75    -11     -9     214.87      3.16    -11    -10     213.93     -0.17
      20  225.00     -9    -10     225.49      2.61     -8    -10     224.62     -1.64
      21  236.25     -7    -11     236.29      2.46     -6    -11     235.60     -1.68
      22  247.50     -5    -13     248.12      3.53     -4    -13     247.32     -0.52
      23  258.75     -2    -13     259.04      3.14     -1    -13     258.57     -0.80
      24  270.00      1    -13     270.20      3.07      2    -13     269.96     -0.75
      25  281.25      4    -13     281.32      3.33      5    -13     281.11     -0.35
      26  292.50      6    -11     293.54      2.17      7    -11     293.33     -1.31
      27  303.75      9    -11     304.90      3.32     10    -11     304.07     -0.06
      28  315.00     10     -9     315.21      2.77     10     -8     314.44     -1.54
      29  326.25     13     -8     327.07      4.35     13     -7     326.00      0.17
      30  337.50     13     -5     337.36      3.62     13     -4     336.56     -0.46
      31  348.75     14     -2     348.68      4.05     14     -1     347.94      0.08
   =====  ======  =====  =====  =========  ========  =====  =====  =========  ========

4. Electrical characteristics
=============================

4.1 Sign-off rows
-----------------

Every limit below is the specification's. Rows marked as own rows are the project's additions, which hold the same figures at more corners, under mismatch in the samples that each row names or on the planted faults' targets. The table is written by `make datasheet` (tools/datasheet.py) from the values of the last full sign-off run and is never edited by hand.

.. include:: characteristics.rst

4.2 Typical curves
------------------

The curves below come from `make plots` on 2026-12-20, at tt, with schematic blocks and the extracted core, on the design before the bias block's start-up rework. The rows of section 4.1 come from the rebuilt design, whose mean gain at tt is 0.1 dB higher. Each picture names its script and run in its lower margin.

.. figure:: plots/states.png
   :width: 100%

   Figure 1. Phase error and gain about the mean against state, both beams, 28 and 39 GHz. The phase error is taken against ideal 11.25 degree steps with the mean offset removed. The run gave 0.46 and 0.49 degrees rms phase error, 0.67 and 0.71 dB rms gain error and a mean gain of +3.01 and -0.72 dB at 28 and 39 GHz, and 1.21 degrees of worst step error (sweep_phase bench).

.. figure:: plots/constellation.png
   :width: 100%

   Figure 2. Complex voltage gain of beam A's 32 states at 28 and 39 GHz, with the circle of the mean gain (sweep_phase bench).

.. figure:: plots/band.png
   :width: 100%

   Figure 3. Gain of both beams and noise figure of beam A at state 0 of the 28 GHz table, and the quadrature error of the input-pair collector currents with every code at 0, from 24 to 40 GHz in 1 GHz steps. The band bench (benches/band.sp, run by `signoff sim benches/plots.toml band --corner tt`) gave a noise figure of 10.4 to 13.9 dB and at most 1.64 degrees of quadrature error over the band.

4.3 Bias branches
-----------------

The bias block draws 3.79 mA from VCC at tt, and IREF brings 0.1 mA more. Its pass device feeds VREF_D with 3.97 mA more, of which the DACs' diode loads take 4 x 0.99 mA and the sense chain 50 uA. The following table gives every branch, from `tools/blockrun.sh benches/blocks/bias_branches.sp tt` (an operating point of the whole channel with the bias block on a supply of its own, all blocks schematic).

=================================  ============  ==================================================================
Branch                             Current (uA)  Serves
=================================  ============  ==================================================================
reference mirror (from IREF)       98            every other current; the bench's IREF
beta helper                        20            the mirror's base current and its 20 uA bleed
PMOS reference line and PTAT core  390           100 uA reference, 200 uA summing node, 100 uA diode stack
NMOS bias line                     99            error amplifier, comparator, follower sinks
PTAT line                          192           its own diode and the line that sets VB_CB's drop
modulator tail references          193           the two hq_vm tails, 6 mA a cell
DAC references                     771           the four hq_dac reference diodes, 200 uA each
replica loop                       238           VB_INR, the reference of VB_IN and VREF_D
VB_IN follower                     132           VB_IN and the eight input-pair bases
VB_BUF follower and lift           158           VB_BUF, 0.35 V above the follower
flat current                       155           the allowance of VREF_D and the fixed part of VB_CAS's drop
Vt ln(8) cell                      51            the buffer tail reference
buffer tail reference              102           the hq_buf tail, 6 mA
error amplifier                    195           VREF_D
start-up order                     71            the comparator (50 uA), HOLD and HOLDB pull-ups
VB_CAS drop                        186           the buffer cascode bases, 0.65 V plus 0.2 V tracking the tail
VB_CB drop                         395           the combiner bases, 0.22 V at 27 C
VCASN                              395           the DAC cascode gates, 12 pF in four DACs
base currents                      43            cascode and combiner bases, through the VB_CAS and VB_CB resistors
=================================  ============  ==================================================================

The replica now runs at 200 uA instead of 750 uA, because its output drives only a base and two gates, and VB_CAS's drop no longer needs a branch of its own from the Vt ln(8) cell. The start-up order, the faster error amplifier and the DAC references at 200 uA, which settling needs (doc/notes/settles.md), take that back, so the block still draws about as much as before. Halving VCASN's and VB_CB's currents left both nodes moving by up to 3 mV at 95 to 100 ns and was undone. The sign-off run of section 4.1 gives 123.3 mW at tt, so 6.7 mW are left under the 130 mW limit for the quadrature path.

4.4 Gain referred to the source EMF
-----------------------------------

The input is not terminated, so the input pins see almost the whole EMF of the 100 ohm source, where a matched input would see half of it (-6.02 dB). The rows give the gain from the pins. The sweep bench prints the ratio of the pins' voltage to the EMF (pins_per_emf_28_db and pins_per_emf_39_db), which no code moves, and the gain from the EMF to the load is the pin-referred gain plus that ratio. The following table gives the mean gain of the worse beam both ways, from the sweep bench of the sign-off run of section 4.1.

=========  ==============  ============  ==============  ============  ==============  ============
Corner     Pins/EMF 28     Mean gain 28  From EMF 28     Pins/EMF 39   Mean gain 39    From EMF 39
=========  ==============  ============  ==============  ============  ==============  ============
tt         -0.75 dB        +3.12 dB      +2.37 dB        -1.18 dB      -0.60 dB        -1.78 dB
slow_cold  -0.75 dB        +0.99 dB      +0.24 dB        -1.20 dB      -2.77 dB        -3.97 dB
slow_hot   -0.98 dB        -0.28 dB      -1.25 dB        -1.55 dB      -5.05 dB        -6.60 dB
fast_cold  -0.58 dB        +5.89 dB      +5.30 dB        -0.89 dB      +3.90 dB        +3.01 dB
fast_hot   -0.71 dB        +4.74 dB      +4.03 dB        -1.10 dB      +1.47 dB        +0.36 dB
=========  ==============  ============  ==============  ============  ==============  ============

5. Model and array
==================

5.1 Model
---------

The behavioural model (model/halquad.sv) is real-number SystemVerilog and runs in Icarus and Verilator, which must give the same text to four decimals. It gives each beam's complex gain at a state as the buffer gain times the sum, over the I and Q cells, of the filter-and-pair transfer, a load factor and the cell's weight at its code:

``G = gbuf * sum over cells of h0 * (1 + own |x| + other |x_other| + own2 x^2) * W(c_own)``

with ``x = c_own / 15``, ``x_other = c_other / 15`` and the weight ``W(c) = w0 x + w1 x|x| + w2 x^3``. The load factor holds the cross-beam term: both beams' input pairs hang on the same filter tap, and the code of each quad moves the load that its pair puts there. Its square term follows the bend of that load with the own code (doc/notes/model-per-state.md). The model bench (tools/model_bench.py) takes every parameter from block runs of the transistors at the same corner, in one ngspice deck with a zero-volt probe in each input-pair collector: the buffer from the filter input over the pins, the filter and pairs from the probe currents, and the cells from each beam's output over those currents at six code points. Both bands come from the same runs. The same deck then steps beam A through its 32 states at 28 GHz, with beam B at the same state as in the sweep bench, and the row model_agreement holds the difference of the two rms phase errors.

The following table gives the model's figures at tt from `make model` on 2026-12-20 (results/model.txt), on the rebuilt bias block, with the transistor figures beside them.

====================================================  ===========  ===========  =========
Figure                                                28 GHz       39 GHz       Source
====================================================  ===========  ===========  =========
rms phase error, beam A, model                        0.433 deg    0.470 deg    model
rms phase error, beam A, transistors                  0.472 deg    -            schematic, hq_core extracted
difference (row model_agreement, at most 1.5 deg)     0.040 deg    -            both
largest per-state phase difference, mean removed      0.235 deg    -            both
largest per-state gain difference                     0.029 dB     -            both
rms gain error, beam A                                0.664 dB     0.715 dB     model
mean gain, beam A                                     3.12 dB      -0.59 dB     model
largest step error, beam A                            1.19 deg     0.95 deg     model
filter quadrature error, worse beam                   1.05 deg     0.72 deg     model
fit residual, largest over the largest output         0.20 %       0.23 %       fit
====================================================  ===========  ===========  =========

In the sign-off run the per-state rows reached 0.40 deg and 0.061 dB at slow_cold. The model bench ran at all 27 corners of process, supply and temperature in `make corners` (results/corners.txt), on the model and design before the load factor's square term and the bias block's rework. The difference of the rms phase errors stayed at most 0.088 deg (ff, -40 C) there, against 1.5 deg. The planted filter fault F1 moves the model as it moves the transistors: with the patch, the model's quadrature error at 28 GHz was 13.8 deg and its rms phase error 7.99 deg against the transistors' 8.05 deg (model bench at tt on a patched copy, 2026-12-20).

5.2 Cross-state map
-------------------

For every pair of states, the map holds beam A's phase error against its own sweep's staircase and its gain against its own sweep's mean, with beam B at the other state. Beam B's code moves beam A's gain through the shared filter load only. At tt the model gives a worst phase error of 1.20 deg and a worst gain error of 1.35 dB at 28 GHz (1.04 deg and 1.34 dB at 39 GHz), and beam A moves by at most 0.69 deg and 0.098 dB as beam B steps through its 32 states (0.64 deg and 0.103 dB at 39 GHz). The transistors' cross bench gives 0.43 deg and 0.061 dB at 28 GHz at tt, so the model overstates the cross-beam phase by about 60 %. The square term of the load factor, which the per-state rows needed, is fitted from points where both beams move together, and it takes part of the other beam's effect.

.. figure:: plots/cross_map.png
   :width: 100%

   Figure 4. Beam A's phase and gain error for every pair of states at 28 and 39 GHz, from the model at tt, drawn by make plots before the load factor's square term.

5.3 Array
---------

Four channels drive a half-wavelength array, with beam A steered to -30 deg and beam B to +30 deg. Element n needs a phase of -180 n sin(theta) degrees, so beam A takes states 0, 8, 16 and 24 and beam B states 0, 24, 16 and 8, and no state is rounded. An ideal channel would put an exact null of each beam in the other's direction. The following table gives the array figures from the model at tt (`make model`).

============================================  ===========  ===========
Figure                                        28 GHz       39 GHz
============================================  ===========  ===========
pointing error, beam A and beam B             -0.03 deg    +0.01 deg
peak, beam A (voltage gain of the sum)        14.77 dB     10.98 dB
level of beam A at +30 deg, below its peak    -25.1 dB     -25.6 dB
level of beam B at -30 deg, below its peak    -25.1 dB     -25.6 dB
============================================  ===========  ===========

The pointing error is within the 0.01 deg step of the scan (beam B at 39 GHz: +0.02 deg). The level that each beam leaves in the other's direction comes from the states' phase and gain errors, which fill the null to about -25 dB at every corner of the grid of make corners (-23.9 dB at ss, 3.135 V, -40 C).

.. figure:: plots/array.png
   :width: 100%

   Figure 5. Array patterns of both beams at 28 and 39 GHz, each against its own peak, from the model at tt, drawn by make plots before the load factor's square term.

6. Drawn core
=============

The drawn core holds the two-stage polyphase filter and the 32 Nx1 input-pair HBTs of both modulators, each with its own rppd ballast, in 130.4 by 96.1 um. It is drawn from the kit's device cells by a KLayout script that reads the core's netlist, so a change of a resistor, capacitor or ballast there redraws the layout.

The filter sits at the centre as two nested rings, and every side of a ring is the same drawing turned by a quarter turn, so every phase sees the same wiring. Each filter output drives the eight HBTs of its quadrant. The I taps and the Q taps lie on the two diagonals, so a linear gradient moves both differential signals alike, and within a group the beam A and beam B devices alternate ABBAABBA about the tap. The floor plan and the extracted capacitance of each net are described in the document "hq_core layout" (sections 1 and 3).

.. figure:: core_layout.png
   :width: 80%

   Figure 6. hq_core as drawn, from `make core-plot`. Markers and implants are hidden.

The core has its own sign-off, `signoff run signoff/hq_core.toml`, which ended SIGNOFF PASS on 2026-12-21 with no DRC error and a matched LVS. Extraction gives capacitance only, so wire resistance is not in any extracted figure. The core bench (benches/core.sp) places the extracted core in the channel with every code at 0 and compares the phases of the I and Q collector currents of both beams. The following table gives the row core_quad from that run, `signoff run signoff/hq_core.toml` on 2026-12-21, against the limit of 4 degrees.

=========  ==============  ==============
Corner     28 GHz (deg)    39 GHz (deg)
=========  ==============  ==============
tt         1.05            0.72
slow_cold  1.65            1.83
slow_hot   1.66            1.35
fast_cold  0.82            1.63
fast_hot   1.37            1.68
=========  ==============  ==============

The planted layout fault F3, which routes the QP tap the long way round and adds 26 fF to it, was caught by this row in that sign-off run.

7. Long records
===============

Records that take too long for CI are made outside it by make targets and kept under results/, each with its failures. The following table lists them with the run that made each. results/typ.txt, results/corners.txt and results/p1db.txt were made on the design before the bias block's start-up rework, results/model.txt on the rebuilt one before the DAC rebuild, and results/crossed.txt on the design of section 4.

===================  ============  ===========================================================================================
Record               Target        Content and run
===================  ============  ===========================================================================================
results/typ.txt      make typ      sweep and cross benches at tt, schematic blocks with the extracted core, 2026-12-20
results/model.txt    make model    the model bench at tt: fit, model figures, beam A's transistor sweep at 28 GHz, 2026-12-20
results/corners.txt  make corners  cross bench (transistors) and model bench at 27 corners, quad bench with 30 samples at tt
results/p1db.txt     make p1db     input P1dB of both beams over 32 states at 28 and 39 GHz, tt, transistors, 2026-12-20
results/crossed.txt  make crossed  six crossed corners, no mismatch, schematic blocks with the extracted core, 2026-12-21
===================  ============  ===========================================================================================

7.1 Corner grid
---------------

make corners runs the 27 combinations of process (ss, tt, ff), supply (3.135, 3.3 and 3.465 V) and temperature (-40, 27 and 85 C). The cross bench holds beam A at states 5 and 21 while beam B steps through its 32 states, on transistors, and every corner reached its operating point at every one of its 128 states. Every corner meets the four cross rows: the worst figures are 0.59 deg (ss, 3.465 V, -40 C) and 0.50 deg of phase and 0.081 dB and 0.056 dB of gain at 28 and 39 GHz. The model bench runs at the same 27 corners and gives the state sweep of both bands from the model. Its 39 GHz mean gain misses -3 dB at the six ss corners at 27 and 85 C (-3.73 to -5.11 dB), as the transistors' row gain_mean_39 misses at slow_hot, and every other model figure meets its limit. The quad bench with 30 fixed-seed mismatch samples at tt puts 6 samples over 4 deg at 28 GHz (worst 6.25 deg) and none at 39 GHz (worst 3.42 deg).

7.2 Compression
---------------

make p1db measures the input 1 dB compression point of both beams, set to the same state, over all 32 states at 28 and 39 GHz at tt. The following table summarises results/p1db.txt. Every run reached its result.

=======  ====  ===========  =============  ============================
Band     Beam  Worst        Median         Small-signal gain
=======  ====  ===========  =============  ============================
28 GHz   A, B  -17.6 dBm    -17.05 dBm     7.32 to 9.64 dB
39 GHz   A, B  -15.0 dBm    -14.70 dBm     3.07 to 5.29 dB
=======  ====  ===========  =============  ============================

The stretch row ip1db_28 (at least -15 dBm at 28 GHz) is missed at every state. States 16 to 31 repeat states 0 to 15, and the two beams agree within 0.01 dB.

7.3 Crossed corners
-------------------

The crossed corners put slow process at the high supply and cold, fast process at the low supply and hot, and the passives against the transistors. make crossed runs the quadrature, headroom, loop, power and phase-sweep benches there once, without mismatch, and every bench reached its operating point at all six. quad_28_nominal at the committed states stays at most 3.45 degrees (slow_cold_high), vce_max at most 1.38 V (fast_wcs_cold), vcb_min at least -0.27 V (slow_bcs_hot), loop_margin at least 58.0 degrees (slow_bcs_cold), settles at most 0.31 mV (slow_bcs_hot) and steps_typ_phase at most 1.97 degrees. Two rows miss there as they do at the locked corners: startup_vce at five of the six (1.52 V at fast_hot_low to 2.70 V at fast_wcs_cold, met at slow_bcs_hot), and the 39 GHz mean gain at slow_bcs_hot (-5.52 dB) and slow_bcs_cold (-3.17 dB). The supply power reaches 157.4 mW at fast_wcs_hot, which the power limit does not judge because it is set at tt only.

8. Open items
=============

Every item below is still open and stands in signoff/pending. The figures come from `signoff run signoff/halquad.toml` of 2026-12-21, with schematic blocks and the extracted core, unless an item names another run. Each missed row has three or more recorded attempts in the note named.

==========================  ==================================================================================================
Item                        Status and reason
==========================  ==================================================================================================
gain_mean_39                Missed. The mean gain at 39 GHz is -5.05 dB at slow_hot against -3 dB (-2.77 dB at slow_cold). The
                            filter loses 7.8 dB at 39 GHz at tt. Three attempts gave -4.70, -5.36 and -4.15 dB at slow_hot
                            (note "Mean gain and noise figure at 39 GHz, slow_hot").
nf_39                       Missed. The noise figure at 39 GHz is 18.07 dB at slow_hot and 15.24 dB at slow_cold against 15 dB
                            (13.26 dB at tt). It follows the 39 GHz gain, and the same three attempts gave 17.5, 18.5 and 17.6
                            dB at slow_hot.
startup_vce                 Missed at four corners, met at slow_hot (1.49 V). The largest Vce of a conducting npn13G2 over the
                            power-up is 2.70 V at fast_cold, in the buffer pair. While the buffer's tail current is small its
                            loads drop nothing, so the cascode and the pair share VCC, and at -40 C a device counts as
                            conducting from a nanoampere. The bias block stays within 1.5 V at every corner. Three attempts
                            reached 2.88, 2.60 and 2.70 V at fast_cold (note "Start-up order of the bias block").
quad_28                     Missed. Judged at the committed states 15 and 8, the worst of 30 mismatch samples is 7.90
                            degrees at slow_cold against 4 degrees, all samples converged. The input pairs' area draws give 1.8 degrees rms at the filter taps. Retuned
                            poles, heavier ballasts and lower filter impedances reached 3.3 degrees at best, at a cost of 2 to
                            6.5 dB of gain (note "Quadrature spread at the filter taps").
quad_39                     Missed. At the committed states 15 and 7 the worst sample is 6.69 degrees at slow_cold, for the
                            same cause as quad_28.
ip1db_28 (stretch)          Missed, gates nothing. -17.5 dBm at state 0 at tt against -15 dBm, and -16.7 to -17.6 dBm over all
                            32 states of both beams (make p1db, on the design before the bias block's rework).
crossed_startup_vce         Missed at five of the six crossed corners (1.52 to 2.70 V), met at slow_bcs_hot, for the same
                            cause as startup_vce.
crossed_gain_39             Missed at slow_bcs_hot (-5.52 dB) and slow_bcs_cold (-3.17 dB), for the same cause as
                            gain_mean_39.
corners_quad_28             Missed. make corners puts 6 of 30 mismatch samples at tt over 4 deg at 28 GHz (worst 6.25 deg),
                            for the same cause as quad_28.
corners_gain_39             Missed. In make corners the model's mean gain at 39 GHz misses -3 dB at the six ss corners at 27
                            and 85 C (-3.73 to -5.11 dB), for the same cause as gain_mean_39.
==========================  ==================================================================================================
