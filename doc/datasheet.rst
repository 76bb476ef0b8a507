SANTRIMSAR datasheet
====================

SANTRIMSAR is a 9-bit, 50 MS/s differential SAR ADC hard macro for the SKY130 process, built on
1.8 V devices. It converts by DAC-interleaved (2+1)-bit conversion: two top-plate sampled C-DACs
alternate between tracking and conversion, a first-bit comparator resolves the MSB on the sampled
charge, and three backend comparators resolve two bits in each of four clock periods. The offsets of
all four comparators are trimmed by the controller after reset.

This edition describes the second cut on schematic transistors. No block has been drawn, so every
figure below comes from a schematic with junction areas and estimated wire loads, and names the
simulation run that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock CLK
     -
     - 200
     -
     - MHz
   * - Sample rate (four clocks a sample)
     -
     - 50
     -
     - MS/s
   * - VCM
     -
     - 0.9
     -
     - V
   * - VREFP - VREFN, symmetric about VCM
     -
     - 0.916
     -
     - V
   * - Input full scale, differential
     -
     - 1.6
     -
     - Vppd
   * - Reference and VCM source impedance
     -
     - 5
     -
     - ohm
   * - Input source impedance, each side
     -
     - 25
     -
     - ohm

VREFP - VREFN is set above 0.8 V by the ratio of the DAC side's parasitic capacitance to its 128
units, because the input is held on the DAC side before the bus joins. The reference and VCM pins
each carry 40 pF of on-chip MIM decoupling.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - in
     - differential input, common mode VCM
   * - VREFP, VREFN, VCM
     - in
     - references and common mode
   * - CLK
     - in
     - 200 MHz clock
   * - RST_N
     - in
     - reset, active low, synchronised inside. Its release starts calibration. It must stay low until
       the bias has settled after power-up.
   * - DOUT[8:0]
     - out
     - offset-binary code, one a frame
   * - DVALID
     - out
     - high for one clock with each new code, low until the first code after calibration
   * - CAL_FAST
     - in
     - calibration mode, read in the wait after reset. Low: the default search with majority votes. High: one
       decision at every step, for simulation only.
   * - CAL_DONE
     - out
     - high once the trim search has finished
   * - CAL_RANGE
     - out
     - high if any trim search ended at a code limit
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V

Operation
---------

One frame is four clocks. DAC B runs four clocks behind DAC A. A DAC tracks for three clocks and is
sampled at the rising edge of its fourth. The first-bit comparator stays on the held top plates
through its switch, fires at the falling edge of the same clock, and once its decision is held the
switch opens and the decision moves the 64-unit groups. At the next rising edge the DAC joins the
backend bus, which is shorted to VCM by a short hand-over pulse, and the three backend comparators
fire at the next four falling edges. Each cycle's three decisions move that cycle's two groups
directly through the DAC logic. The controller captures every decision at the following rising
edge, decodes each cycle by majority (upper bit) and parity (lower bit), and presents the code
five clocks after sampling.

The reference C-DAC is reset to VCM in a window in the second half of each conversion's last clock,
after the cycle-4 decisions and before the next hand-over, when the bus and the comparators are
still. The window is made by two chains of slow gates from the latch clock and lies 0.7 to 1.6 ns
after the cycle-4 latch at typical, 1.0 to 2.1 ns at slow_cold and 0.6 to 1.3 ns at fast_hot (read from a
scratch deck of the reference path with the clock block, without mismatch, that the project does not keep). Its copies of the interleave switches change over to the next conversion's DAC inside that
window. The cycle-1 groups of the reference move at the hand-over edge, while the bus is reset and
the next DAC joins it.

Calibration
-----------

After RST_N is released and synchronised, the controller waits 16 clocks for the bias, ties the inputs of all four
comparators to VCM and searches their zero trim codes, each comparator on its own, from the most significant bit. Each
trim bit is set, given one clock to settle, and kept or cleared on a majority of the comparator's decisions. The votes
stop as soon as one side leads by six, and after 31 votes a plain majority decides, so a clear decision takes six
votes and one within the comparator noise of its threshold takes more. Every search ends with a test of the
neighbouring code, decided the same way, and a one-code correction. Two more rounds search the cycle-1 codes of the
upper and lower comparators with the bus tied to the reference C-DAC at the cycle-1 threshold, the lower one with the
connection crossed. Every round waits for its slowest search, and then two clocks after its ties close before it sets
bit 7, so the bus has settled onto the reference at the slow corner. The outer comparators use their cycle-1 codes in
cycle 1 and their zero codes in cycles 2 to 4. CAL_RANGE is set if any final code is 0 or 255.

.. list-table::
   :header-rows: 1

   * - Event, clocks after the release of RST_N
     - CAL_FAST low
     - CAL_FAST high
   * - CAL_DONE rises, noiseless decisions (logic bench)
     - 216
     - 78
   * - CAL_DONE rises, comparator noise estimates, mean and worst of 100 searches (search)
     - 408.6 and 487 (typical), 405.9 and 477 (slow_cold), 405.5 and 462 (fast_hot)
     -
   * - CAL_DONE rises, at most
     - 888
     - 78
   * - first DVALID
     - 17 after CAL_DONE
     - 95

CAL_FAST high gives one decision everywhere. It exists because a noiseless transient repeats a decision exactly, so
the whole-converter benches run in that mode, while the trim bench runs the default mode at every corner. The first
conversion of each DAC after CAL_DONE gives no code, because it clears the charge that the threshold rounds leave on
the reference C-DAC.

Characteristics
---------------

All figures are from the schematic at the three corners of the specification: typical (tt, 1.8 V,
27 C), slow_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.9 V, 85 C,
low). A run named "BENCH" is ``signoff sim signoff/santrimsar.toml BENCH --corner C``, without
mismatch unless samples are named. The figures are those of the CI run of this tree on a clean clone,
whose ``signoff run`` runs each bench at the corners named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Limit
     - Run
   * - Code error, 16-sample sine, after gain, offset and aperture fit (LSB)
     - 0.098
     - 0.102
     - 0.133
     - 1 (typical), 2
     - convert
   * - Code error with mismatch, two samples (LSB)
     - 0.131, 0.611
     -
     -
     - 1
     - convert, --samples 2
   * - Samples beside the MSB and cycle-1 transitions, worst error (LSB)
     - 0.000 (0.000, 0.518 on the two mismatch samples)
     - 0.000
     - 0.448
     -
     - convert
   * - Fitted full scale (Vppd)
     - 1.600
     - 1.622
     - 1.574
     - 1.6 nominal
     - convert
   * - Supply and reference power at 50 MS/s (mW)
     - 4.419
     - 3.397
     - 5.766
     - 7 (typical)
     - convert
   * - Held common mode at the first-bit latch, worst distance from VCM (mV)
     - 3.8 (3.7 and 3.8 with mismatch)
     - 4.4
     - 13.6
     - 20
     - convert
   * - First-bit input against the held top plate at its latch (mV)
     - 0.054
     - 0.022
     - 0.145
     -
     - convert
   * - Cycle-1 reference threshold at the bus (mV)
     - 145.2
     - 154.8
     - 134.0
     -
     - convert
   * - Residual offset after trim, worst comparator at VCM and VCM - 20 mV, six samples (mV)
     - 0.501
     - 0.501
     - 0.700
     - 1.5
     - trim, --samples 6
   * - Untrimmed offset, worst of six samples (mV)
     - 13.21
     - 13.36
     - 14.78
     -
     - trim, --samples 6
   * - Residual offset of the zero codes after the trim search with comparator noise, worst of 100 drawn
       sets, behavioural comparators (mV)
     - 0.794
     - 0.743
     - 0.905
     - 1.5
     - search
   * - Threshold error of the cycle-1 codes in the same searches (mV)
     - 0.826
     - 0.787
     - 1.080
     -
     - search
   * - Comparator input-referred noise, first-bit / middle / outer, estimate from .noise (mV rms)
     - 0.815 / 0.787 / 1.327
     - 0.677 / 0.658 / 1.104
     - 0.906 / 0.866 / 1.466
     -
     - search
   * - Trim step and range (mV)
     - 0.39 to 0.46, 43.1 to 52.8
     - 0.34 to 0.41, 36.7 to 46.4
     - 0.46 to 0.51, 49.5 to 59.2
     -
     - trim, --samples 6
   * - Sampled-and-held SFDR near Nyquist (dBc)
     - 71.96
     - 72.85
     - 69.74
     - 62 minimum
     - sample
   * - Decision time at 1 mV (ns)
     -
     - 0.800 (-40 C), 0.719 (85 C)
     -
     - 1.8
     - decide, --at temp=-40,85
   * - Bias settling after the fast supply ramp (us)
     - 0.454
     - 0.571
     - 0.383
     - 2
     - startup
   * - Code error at 64 MS/s, 256 MHz clock (LSB)
     - 0.171
     -
     -
     - 2 (stretch)
     - convert_fast

The residual offsets meet 1.5 mV on every sample at every corner. The middle comparator's offset
still moves by up to 0.44 mV between the two common modes, because its preamp keeps a trace of the
previous clock's bus input, and this is listed in signoff/pending. The code error with mismatch meets
1 LSB on both samples, and the samples beside the cycle-1 transitions reach 0.518 LSB on the second
of them. The controller's flow gives +0.097 ns of setup slack and +0.127 ns of hold slack at the
slow and fast library corners with a 5% derate, no routing violation, and a vectorless power
estimate of 15.513 mW (``make flow``).

The search bench runs the controller in Icarus around behavioural comparators whose offsets are drawn at 5 mV rms,
with each comparator's noise and trim step from a .noise and a DC run of the comparator bank at the corner. The noise
is integrated from 1 kHz to 100 GHz with the latch in reset and referred to the input by the preamp's gain. Half or
more of the outer preamp's output noise lies above 1 GHz, so the estimate is pessimistic for a latch that integrates
for a few hundred picoseconds.
