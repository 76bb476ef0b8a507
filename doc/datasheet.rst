SANTRIMSAR datasheet
====================

SANTRIMSAR is a 9-bit, 50 MS/s differential SAR ADC hard macro for the SKY130 process, built on
1.8 V devices. It converts by DAC-interleaved (2+1)-bit conversion: two top-plate sampled C-DACs
alternate between tracking and conversion, a first-bit comparator resolves the MSB on the sampled
charge, and three backend comparators resolve two bits in each of four clock periods. The offsets of
all four comparators are trimmed by the controller after reset.

This edition describes the first cut on schematic transistors. No block has been drawn, so every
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
     - 0.87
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
sampled at the rising edge of its fourth. The first-bit comparator fires at the falling edge of the
same clock, and its decision moves the 64-unit groups. At the next rising edge the DAC joins the
backend bus, which is shorted to VCM by a short hand-over pulse, and the three backend comparators
fire at the next four falling edges. Each cycle's three decisions move that cycle's two groups
directly through the DAC logic. The controller captures every decision at the following rising
edge, decodes each cycle by majority (upper bit) and parity (lower bit), and presents the code
five clocks after sampling.

Calibration
-----------

After RST_N is released the controller waits 64 clocks, shorts all four comparator inputs to VCM and
searches the zero trim codes of the four comparators together, from the most significant bit, by
majority of seven decisions. Two more rounds search the cycle-1 codes of the upper and lower
comparators with the bus tied to the reference C-DAC at the cycle-1 threshold. CAL_DONE rises 261
clocks after RST_N is released. The first conversion of each DAC after that gives no code, because it
clears the charge that the threshold rounds leave on the reference C-DAC and charges the boosters of
the VCM switches. The first DVALID follows 17 clocks after CAL_DONE.

Characteristics
---------------

CHARACTERISTICS_TABLE

Plots
-----

PLOTS
