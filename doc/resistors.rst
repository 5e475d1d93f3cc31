Resistor arrays
===============

A resistor array is a serpentine of equal vertical segments of one type, joined by metal1 at alternate ends. A dummy segment at each end has both heads strapped to the P+ guard ring, which closes around the array. The ports are the two free ends of the chain (``p`` and ``n``) and the ring (``b``), which is also the substrate terminal of every segment.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 15 60

   * - Key
     - Meaning
   * - ``type``
     - ``xhigh_po``, ``high_po``, ``generic_nd`` or ``generic_nd__hv``
   * - ``W``
     - segment width in um
   * - ``squares``
     - squares of each segment, as the model's length over its width
   * - ``segments``
     - segments in series, dummies not counted
   * - ``ring``
     - tap width of the guard ring in um
   * - ``ports``
     - the names of ``p``, ``n`` and ``b``

The model length of a segment is ``squares`` times ``W`` and must fall on the 5 nm grid.

.. list-table:: Types
   :header-rows: 1
   :widths: 15 30 25 15

   * - Type
     - Subcircuit
     - Widths (um)
     - Least length (um)
   * - xhigh_po
     - sky130_fd_pr__res_xhigh_po_<width>
     - 0.35, 0.69, 1.41, 2.85, 5.73
     - 0.5
   * - high_po
     - sky130_fd_pr__res_high_po_<width>
     - 0.35, 0.69, 1.41, 2.85, 5.73
     - 0.5
   * - generic_nd
     - sky130_fd_pr__res_generic_nd
     - 0.42 and over
     - 2.1
   * - generic_nd__hv
     - sky130_fd_pr__res_generic_nd__hv
     - 0.42 and over
     - 2.1

A poly segment is drawn 0.16 um shorter than its model length, because Magic adds 0.16 um when it extracts the body, and each end carries a contact head of 2.16 um. A diffusion segment is drawn at its model length, with a contact head of 0.535 um at each end. The heads of res_generic_nd are thin-oxide N+ diffusion (Magic's rdn between ndiff heads), and those of res_generic_nd__hv are thick-oxide (mvrdn between mvndiff heads), whose marker Magic writes over the whole segment.

Nominal value
-------------

The value of an array is the number of segments times the value of one segment, computed from the model cards of the typical corner with ``w`` and ``l`` in um and temperature ``T`` in C:

.. list-table::
   :header-rows: 1
   :widths: 15 70

   * - Type
     - One segment
   * - xhigh_po
     - 2 * 188.2 / (w_e + 1.41) * h(T) + 2000 * (l - 0.0592) / w_e * b(T), with w_e = w - 0.056 - c, h(T) = 1 - 4.3e-4 dT - 1.3e-5 dT^2, b(T) = 1 - 2.47e-3 dT + 2.7e-6 dT^2, dT = T - 25
   * - high_po
     - 345.8312 / (w_e + 0.1558) + 325 * (l + 0.247) / w_e * (1 + 0.514e-3 dT + 0.122e-5 dT^2), with w_e = w - 0.001 - c, dT = T - 30
   * - generic_nd
     - 120 * l / (w + 0.017) * (1 + 1.422e-3 dT + 6.569e-7 dT^2), with dT = T - 30
   * - generic_nd__hv
     - 114 * l / (w + 0.017) * (1 + 1.405e-3 dT + 4.233e-7 dT^2), with dT = T - 30

Here c = 0.0672 * max(0.69 - w, 0) is the card's correction for current crowding in narrow poly. The parameters of the four cards are written once, in ``slabias::resistor_cards``, and ``slabias::resistor_card`` gives the effective width, heads and body of one segment from them. ``slabias::segment_value`` evaluates the formula from these parts, and the sizing scripts build the res_xhigh_po card's two-resistor netlist from the same parts. Squares times sheet resistance leaves out the heads and the width and length corrections. It reads 4 to 16 % low for the poly types and 1.7 % high for res_generic_nd 1 um wide, so it is not used.

The value is checked in two places. tests/resistor.test runs one segment of each type in ngspice and requires the formula within 0.5 % at 27 C. The ``resistors`` bench puts 1 V across each array after extraction, and ``primitives:spec:resistor_value`` bounds the worst error at 2 % at the typical corner.

Known differences in ngspice
----------------------------

ngspice applies no temperature coefficient to the body of res_xhigh_po, because the kit writes that body as a resistor whose value depends on ``v(t1,t2)``. In ngspice 45 a res_xhigh_po moves by only a few ppm/K (the first finding of the design review measured about -1 ppm/K from 0 to 100 C), while its card gives -2470 ppm/K. In tests/resistor.test a segment reads 0.49 % over the formula at 27 C and equal to it at 25 C, the card's reference. On silicon its value falls by about 25 % from 0 to 100 C. res_xhigh_po is therefore used only where its temperature coefficient does not matter. It never sets the temperature behaviour of a block, and it never sits in a start-up path that conducts once the loop has started.

ngspice also ignores ``tref = 30`` on the cards of the diffusion resistors and takes its own 27 C as the reference, so in the same test a res_generic_nd segment reads 0.43 % over the formula and a res_generic_nd__hv segment 0.42 %, at every temperature. res_high_po agrees with the formula within 0.01 % there.

The kit's corners move the sheet resistance of the diffusion resistors with the resistor corner and their width with the transistor corner (``sw_activecd``). At ss with high resistors the sheet of res_generic_nd__hv rises by 10 % while a 0.42 um body widens by 0.045 um, and the two nearly cancel. doc/devices.rst gives the values of the reference's diffusion array at tt, ss and ff.

In the run of 2026-12-25 (``signoff run signoff/primitives.toml``), the worst array error was 0.46 %, from res_xhigh_4x10.
