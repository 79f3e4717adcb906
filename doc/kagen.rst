kagen
=====

kagen is the project's layout library. It draws every device of the tag supply with klayout.db from its own primitives, so that a design script places cells and joins ports and never names a kit layer. A primitive is a function of the kit table and the device sizes. It returns a block, which is a klayout cell with a list of ports, each a box on a named metal. Coordinates inside kagen are whole nanometres on the kit's grid.

.. code-block:: python

   import kagen
   from kagen.primitives import mos, via_stack, guard_ring
   from kagen.shapes import new_layout

   kit = kagen.kit("sky130")
   layout = new_layout()
   device = mos(kit, layout, "nfet_g5v0d10v5", w=2.0, l=1.0, fingers=2)

Kit tables
----------

Each kit is one module in kagen/kits. It holds the GDS layers, the text and pin datatypes of each metal, the grid, the rules that the primitives use, the cut levels from diffusion and poly up to the top metal, and the device recipes. Every rule carries its name from the kit's layout rules, so an error or a review can point at it. SKY130 rule names follow the periphery rules (difftap.2, hvpoly.13, m5.3). A cut level lists its enclosures below and above, each as an all-round and a one-direction rule, and its resistance per cut from the kit's extraction deck.

.. list-table:: SKY130 devices
   :header-rows: 1

   * - device
     - least w (um)
     - least l (um)
     - largest w and l (um)
     - layers added to diffusion, poly and implant
   * - nfet_01v8
     - 0.42 (difftap.2)
     - 0.15 (poly.1a)
     - 1010, 18.8
     -
   * - pfet_01v8
     - 0.42 (difftap.2)
     - 0.15 (poly.1a)
     - 1010, 6.19
     - nwell
   * - nfet_g5v0d10v5
     - 0.42 (difftap.2)
     - 0.50 (hvpoly.13)
     - 1010, 20.2
     - hvi, hvntm over the n diffusion
   * - pfet_g5v0d10v5
     - 0.42 (difftap.2)
     - 0.50 (hvpoly.13)
     - 1010, 20.2
     - nwell, hvi
   * - nfet_05v0_nvt
     - 0.42 (difftap.2)
     - 0.90 (the model's shortest bin)
     - 101, 24.985
     - hvi, hvntm, and lvtn over the gates

Model range
~~~~~~~~~~~

A recipe also holds the least and largest finger w and l that the kit's models simulate, and ``mos`` refuses a finger past them. The model bins alone are not enough. ngspice refuses a size outside every bin, but inside the bins some SKY130 models fail its parameter check at the long end (Pclm or pdits below zero), mostly for narrow fingers. The largest w is where the bins end. The largest l is the longest at which every width simulates at tt, ss and ff, so a longer gate that one width would still simulate is refused too.

studies/model_range finds these sizes. ``make -C studies/model_range JOBS=4`` writes build/studies/model_range/sky130.csv and compares it with the committed studies/model_range/sky130.csv. It reads every bin of a model from the kit's model file, checks that the bins leave no hole, runs each bin at its four corners and one grid step inside them at each process and 27 C, and bisects the length of each failing bin at its narrow and wide ends. Each binned parameter is bilinear in 1/L and 1/W, so its sign over a bin is settled at the bin's corners. The run of 2026-12-22 gave the table above, with the limits set by these cases:

.. list-table:: Largest simulated length, from ``make -C studies/model_range`` on 2026-12-22
   :header-rows: 1

   * - device
     - bins end at l (um)
     - largest l (um)
     - set by
   * - nfet_01v8
     - 20.2
     - 18.8
     - w = 0.42 um at ss, Pclm below zero
   * - pfet_01v8
     - 20.2
     - 6.19
     - w = 0.55 um at ff, Pclm below zero
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 20.2
     - 20.2
     - the bins
   * - nfet_05v0_nvt
     - 25.25
     - 24.985
     - w = 0.42 um at ss, pdits below zero

tests/test_model_range.py holds the kit table to the committed study and the study to the bins in the kit's model file, and runs ngspice on either side of each largest size. The largest size simulates (the largest l at -40, 27 and 85 C) and one grid step more does not.

Primitives
----------

``mos(kit, layout, device, w, l, fingers=1, gate="top")`` draws fingers gates of w by l side by side on one diffusion. Sources and drains alternate, each column contacted with licon, li and mcon. The drain columns run up to a met1 bus above the device (port d), the source columns down to a met1 bus below it (port s). Each gate bar is poly strapped with li, above the device, below it, or both, and ends at the right in a met1 pad (port g). A closed tap ring contacted up to met1 forms the body tie (port b). A pfet gets an N-tap ring inside an N-well that covers the whole device. A thick-oxide device gets hvi over the ring.

``via_stack(kit, layout, bottom, top, width, height)`` fills a box with the most cuts that fit at every level from bottom to top. One enclosure serves each level, the largest of its all-round and one-direction rules on both sides. Every conductor of the stack covers the whole box, except diffusion and tap, which belong to the device that the stack contacts. A stack on poly also gets npc around its licons. ``resistance(kit, stack)`` counts the drawn cuts of each level and adds the levels in series from the kit's resistance per cut.

``guard_ring(kit, layout, box, inner_width, outer_width, thick=True)`` draws a P+ tap ring (port vss) around the box and an N-well ring with an N+ tap ring inside it (port vdd) around that, both contacted up to met1. The clearances come from the kit: the opening leaves room for an N-well or a p-tap ring of an enclosed device (hvdifftap.20, nsd.2), and a thick ring keeps its own well 2 um from any enclosed well (hvnwell.8). A thick ring lays hvi over the whole box, so it must enclose thick-oxide devices only.

kagen refuses, with a KagenError naming the parameter, the value and the rule, a width or length under the device minimum, a width or length past the model's range (the error names the range in place of a rule), fingers below one, an unknown device or conductor, a size off the grid, a stack too small for one cut or under a metal's width or area, ring widths under the least, and a kit that kagen does not have.

Test cells
----------

designs/primitives/testcells.py draws the test cells of a kit into build/primitives/KIT. Their schematics are SPICE in tests/cases/primitives/KIT, written apart from the layout code. Each of the five SKY130 devices has a minimum, a typical and a large cell (mos_DEVICE_min, _typ, _large). The via cells (via_min, via_typ, via_large) carry the drain of a MOS up a met1 to met2 stack and a met2 to met5 stack of 1.6, 3 and 8 um to a met5 pin, and the gate up to a met2 pin. The ring cells (ring_min, ring_typ, ring_large) put a thick-oxide MOS inside a double guard ring of the least, 0.6 and 1.5 um, and 1.2 and 2.5 um ring widths. In the two with an nfet the body ring is strapped to the inner ring on met1, so the nfet's body is vss.

Bench
-----

signoff/primitives_sky130.toml signs the cells off. Its benches (mos, via, ring) are generated by benches/primitives/make_decks.py from the schematics. Each deck holds a renamed copy of every schematic beside its extracted cell, with the same bias, and prints the ratio of the two drain currents. The n devices see 1.0 V on gate and drain, the p devices 1.0 V below their source on both. The extraction is rc, so the ratio shows the series resistance of the contacts and straps. Each row asks for a ratio from 0.98 to 1.02.

.. list-table:: Drain-current ratio, extracted over schematic, from the signoff run of signoff/primitives_sky130.toml on 2026-12-22
   :header-rows: 1

   * - cell
     - tt
     - ss_hot
     - ff_cold
   * - mos_nfet_01v8_min
     - 0.957
     - 0.970
     - 0.938
   * - mos_nfet_01v8_typ
     - 0.985
     - 0.988
     - 0.980
   * - mos_nfet_01v8_large
     - 0.908
     - 0.924
     - 0.888
   * - mos_pfet_01v8_min
     - 0.965
     - 0.970
     - 0.962
   * - mos_pfet_01v8_large
     - 0.930
     - 0.935
     - 0.926
   * - every thick-oxide, native, via and ring cell
     - 0.988 to 1.000
     - 0.991 to 0.999
     - 0.984 to 1.000

The five thin-oxide rows above are not met and stand on signoff/pending. At 1 V drive the thin devices carry tens of microamps to milliamps, and the rc extraction puts about 235 ohm in series with each of source and drain of a 0.42 um finger, 185 ohm of it the single licon that fits. The thick-oxide devices carry microamps at the same bias and lose at most 1.6 %.
