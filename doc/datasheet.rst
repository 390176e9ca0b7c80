oversampled-cap-readout datasheet
=================================

oversampled-cap-readout turns the differential capacitance of an accelerometer sense pair into a second-order delta-sigma bitstream at 1.024 MHz. The proof mass is the summing node of two charge amplifiers. In the sense slots the stators step in opposite directions by VREF1 (600 mV), in the feedback slots both fall together from VREF2 (300 mV), and the loop balances the two charges, so the density is 2(Cs+ - Cs-)/(Cs+ + Cs-) whatever the references' common drift. That is ±0.449 at ±16 g. The sense excitation is chopped every frame, so the converter stage's offset and flicker noise move to fs/2. A successive-approximation search trims the offset with a 5-bit cap_cmim array at reset release. The IP is built in IHP SG13G2 at 1.2 V.

Block diagram
-------------

::

    VREF1 VREF2                                                   CLK 4.096 MHz
      |     |                                                         |
    +-------------+ STP, STN                                      +--------+ slots A-D, CHOP, FRAME
    | sense_drive |---------> sensor (Cs+, Cs-, 1.5 pF pads)      | clkgen |-----> every block
    +-------------+                |MASS                          +--------+
    | cal_pair    |----------------+                                   |
    | trim_dac    |----------------+                                   v
    +-------------+          +-----+------+                       +----------+
                             |            |                       | cal_ctrl | trim, round, cal,
                      +------------+ +------------+               | (SV)     | fb_en, int_rst, done
                      | charge_amp | | charge_amp |               +----------+
                      | converter  | | DAC stage  |                    ^ BS
                      +------------+ +------------+                    |
                             | C1 (x CHOP)   | C2 (x bit)              |
                             v               v                         |
                           +------------------+   +--------+   +-----------+
                           | sc_int  int1     |-->| sc_int |-->| strongarm |--> BS
                           +------------------+   | int2   |   +-----------+
                                                  +--------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CLK
     - input
     - 4.096 MHz clock, four slots a frame
   * - RST_N
     - input
     - asynchronous reset, active low; its release starts the trim search
   * - TMODE[1:0]
     - input
     - test mode, taken after two equal frames (see below)
   * - VREF1, VREF2
     - input
     - sense and feedback references, 600 mV and 300 mV
   * - STP, STN
     - output
     - stator drives of the sense pair
   * - MASS
     - inout
     - proof mass, the summing node of both charge amplifiers
   * - BS
     - output
     - bitstream, one bit a frame, latched at the end of slot D
   * - FRAME
     - output
     - 1.024 MHz frame clock
   * - DONE
     - output
     - high once the trim search has ended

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
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock
     -
     - 4.096
     -
     - MHz
   * - Sensor capacitance at rest, each side
     -
     - 500
     -
     - fF
   * - Pad capacitance, each node
     -
     - 1.5
     -
     - pF
   * - Acceleration range
     - -16
     -
     - 16
     - g

The sensor model used throughout has a gap of 3.5 um, a proof mass of 2.5e-8 kg and a spring constant of 5 N/m. The three corners are tt (1.2 V, 27 C), ss_cold (ss process, worst-case passives, 1.08 V, -40 C) and ff_hot (ff process, best-case passives, 1.32 V, 85 C).

Electrical characteristics
--------------------------

The table gives the least, the typical (tt) and the greatest value of each row over the corners, temperatures and mismatch samples of its bench. The source column says whether a figure comes from the behavioural model, from the schematic, or from the extracted converter stage with every other block as schematic. Rows that CI does not measure, because their runs take hours, are listed with their full runs below.

.. include:: datasheet/characteristics.rst

Full conversion and calibration runs are made outside CI with ``make sim`` and ``make cal``. Their figures and stops are listed in the README's table of full runs.

Calibration and test modes
--------------------------

At the release of RST_N the inputs switch to the on-chip 500 fF pair and the feedback stops. The search holds the integrators in reset for 21 frames, then sets each trim bit from the MSB down from the comparator's sign after 32 frames of integration, with one reset frame between bits. A rounding unit of half a trim step is driven during the search, so the residual stays within half a step. DONE rises 187 frames after the release, and the converter returns to the sensor with the feedback on.

.. list-table::
   :header-rows: 1

   * - TMODE
     - Input
     - Feedback
     - Use
   * - 00, 11
     - sensor
     - on
     - conversion
   * - 01
     - on-chip pair
     - off
     - residual offset, read from int1's ramp
   * - 10
     - sensor
     - off
     - sensor ramp at a known acceleration

Each change of TMODE after DONE resets the integrators for one frame.

Behavioural model
-----------------

.. include:: datasheet/model.rst

Layout
------

The converter stage is drawn (``doc/layout.rst``); both charge amplifiers use the drawn cell.

.. image:: charge_amp_layout.png
   :width: 280

Limits not met
--------------

Each row below is still open, with its best figure and the reason.

.. include:: datasheet/unmet.rst
