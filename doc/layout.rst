Layout of the converter stage
=============================

The converter stage ``charge_amp`` is drawn by a short KLayout script, ``layout/charge_amp.py``, which places the kit's PCells one at a time and wires them with straight shapes that the script writes out. The DAC stage is the same cell. ``make layout`` draws ``build/gds/charge_amp.gds`` and runs the kit's DRC deck on one thread, and ``make pex`` runs LVS and the capacitance-only extraction that the stage benches simulate (``build/extracted/charge_amp.spice``). Both are judged by ``signoff/charge_amp.toml``.

.. image:: charge_amp_layout.png
   :width: 280

Floorplan
---------

The cell is built in rows. Each row has a channel of Metal4 tracks above it, one track per net, and every device terminal reaches its track by a Metal3 riser. Nets that appear in more than one channel are joined by Metal3 lines in a spine on the left side, where the port labels sit. The source fingers of a transistor are joined on Metal1 below its Activ, the drain fingers on Metal2 across it and the gates by a poly bar above it.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Contents
   * - 1
     - Cf pair and replica capacitor, interleaved units
   * - 2
     - input pair (xm1, xm2) in its n-tap ring; the sensing resistors xrsn and xrsp beside it
   * - 3
     - mass switch and its dummy, reset switches, cascodes xm5 and xm6, CMFB switches and capacitors
   * - 4
     - folding sinks xm3 and xm4 with their CMFB units xm3c and xm4c, NMOS bias
   * - 5
     - PMOS switches and bias; the boost amplifiers in a well on boost_src, xmbr in a well on boost_ref
   * - 6
     - PMOS cascodes and sources xm7 to xm10
   * - 7
     - tail, mirror and boost source xmt, xmib, xmbt
   * - 8
     - boost gate and bypass capacitors; the bias resistors beside them

The summing nodes (inp, inn) and the CMFB node (cmc) are kept to the three lowest channels, so their spines are short. A p-tap ring around the whole cell ties the substrate to VSS, and every row of transistors or resistors has its own tap strip.

Matching
--------

The input pair is one row of six devices with 0.5 um gates and 5 um fingers: a dummy, half of xm1, two halves of xm2, the other half of xm1 and a dummy (ABBA). Each half has eight fingers, so the two halves of a device are parallel devices that LVS merges into the schematic's 80 um. The row sits in its own n-tap ring, which ties the well to the tail, and the dummies have drain, gate and source on the tail.

Cf and the replica capacitor are drawn as an array of 4 rows and 5 columns. The replica (12 units of 12.24 um) fills columns 0, 2 and 4, and the Cf pair (4 units of 12.85 um each) fills columns 1 and 3, alternating by row and starting with opposite sides in the two columns. The three capacitors therefore share the array's centre. The schematic lists the same units with ``m``, which keeps each capacitor's area as before. The replica's bottom plates are one Metal5 plate and its top plates are joined on TopMetal1. Each Cf unit takes its top plate out on TopMetal2 over its own column and its bottom plate out on Metal4 in the gap beside it.

Wire loads
----------

The estimated wire loads of the schematic (the ``cw`` capacitors) are gone from ``charge_amp`` and ``ota_fc``, because LVS has no match for an ideal element. ``sc_int`` still simulates ``ota_fc`` as a schematic, so it now holds the OTA's own estimated loads and reaches the OTA's inner nodes by their hierarchical names (``xota.fn``). The characterisation decks under ``benches/char`` that place ``ota_fc`` alone run without these loads.

The extraction (``make pex`` on the drawing described here) finds more wiring than the estimates held, mostly in the channel tracks and the spine.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted, to all other nets and the substrate (fF)
   * - inn, inp
     - 20, 20
     - 77.4, 80.6 (28 of it between the two)
   * - rpl
     - 20
     - 62.6
   * - OUTP, OUTN
     - 15, 15
     - 91.9, 86.3
   * - fn, fp
     - 35, 35
     - 64.3, 73.2
   * - cmc
     - 5
     - 43.3, beside the 80 um2 of gate of xm3c and xm4c

Magic's netlist is flat and keeps every finger as its own transistor: 195 MOS devices where the schematic has 36. Simulated as written, every bench that places both the converter and the DAC stage evaluates about 320 more PSP devices at each Newton iteration, and ``stage_ac`` took 2.2 times the CPU of the schematic. ``make pex`` therefore runs ``layout/merge_fingers.py`` after the extraction. It joins the fingers that share all four nets, the model and the length into one device with their ``ng`` and summed width and junction areas, joins MIM units on the same plates with ``m``, drops the dummies whose drain, gate and source are on one net, and keeps every wire capacitor. The readout's benches simulate that netlist (``extracted`` in ``signoff/readout.toml``): 55 devices in place of 229.

Results
-------

``signoff run signoff/charge_amp.toml``, in the CI rehearsal of commit ef31168 beside the readout's run, gave SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - size
     - 152.6 um x 296.0 um, 45,181 um2 (``charge_amp.area_um2``); 4,727 um2 of MIM
   * - wiring
     - 1,121 fF in all (``charge_amp.wiring_fF``)
   * - DRC
     - 0 errors, kit deck with the main and extra rule sets, flat, one thread; density and antenna rules not run
   * - LVS
     - match, after parallel fingers are merged and the shorted dummies dropped
   * - planted fault
     - ``tests/faults/pair_gate_crossed.patch``, the second B half of the pair on inp, caught by LVS
   * - amp_pm (``benches/amp_ac.sp``)
     - 76.1 deg at tt, 76.3 deg at ss_cold, 75.6 deg at ff_hot (row: at least 60)

The ``amp_ac`` bench holds the extracted cell alone on the sensor and pads in its amplifying state. It feeds the bias pin with the typical 13 uA at every corner and the two references at their fractions of VDD, because ``bias_gen`` is not drawn. Its unity-gain frequency is 18.8 MHz at tt and its open-loop gain 74.8 dB.

Readout's ``stage_ac`` was run at tt on the extracted cell (``signoff sim signoff/readout.toml stage_ac --corner tt``) and, for comparison, on the schematic (``--schematic``):

.. list-table::
   :header-rows: 1

   * - tt, 27 C (-40 and 85 C)
     - Extracted
     - Schematic
   * - phase margin, amplifying state
     - 76.4 deg (77.0, 76.1)
     - 79.7 deg (80.3, 79.4)
   * - phase margin, holding state
     - 79.9 deg (79.4, 80.5)
     - 91.6 deg (91.1, 92.0)
   * - gain
     - 74.8 dB (77.0, 72.5)
     - 74.8 dB (77.0, 72.5)
   * - CPU for the three runs, two at a time on the loaded machine
     - 14 min 7 s
     - 6 min 18 s

The wiring lowers the amplifying state's margin by about 3 deg and the holding state's by about 12 deg. Both stay well above the 60 deg row, and the gain is unchanged. At -40 C the amplifying state's DC output common mode is 26.5 mV from the transient's, against the bench's 30 mV bound.

With the fingers merged (commit aa0f0dd, same command), ``stage_ac`` at tt read 77.5, 76.9 and 76.6 deg in the amplifying state at -40, 27 and 85 C, 80.4 to 81.4 deg in the holding state, and 77.0, 74.8 and 72.5 dB, for 6 min 28 s of CPU.

The PNG is drawn from the GDS by ``layout/render.py`` (``KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/render.py build/gds/charge_amp.gds doc/charge_amp_layout.png``).
