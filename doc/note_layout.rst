Drawn core
==========

The core (``hh_core``: four ``hh_bootsw`` and one ``hh_sampnet``) is drawn by one Magic Tcl script, ``layout/hh_core.tcl``, with the kit's device generators. ``make layout`` runs it in batch and writes ``build/layout/hh_core.gds``. The same script draws every device and every wire, so a change of size or net is made there and the GDS is rebuilt.

.. image:: hh_core_layout.png

The picture is drawn from the GDS by ``make layout-png`` (``layout/hh_core_png.py``, KLayout's Python module).

Floor plan
----------

The sampling array sits in the middle, the two P-side switches on its left and the two N-side switches on its right, where they are the mirror image of the left pair. The flip switch is placed below the input switch on each side. The bottom-plate switch Mbottom is centred on the array's vertical axis below the array, with Mcm_p and Ccancel_p on its left and Mcm_n and Ccancel_n mirrored on its right. The phases, VCMX and the supplies run as metal2 buses along the bottom edge, and each switch reaches them through a corridor of metal3 lines on the outer edge. No ON or ONB line runs beside a line that rises while it is high: the buses are ordered PH1E, PH1, VSS, PH2B, VDD, PH2, VCMX, PH1B, PH1EB from the bottom, the corridor PH1B, VSS, PH2B, VDD, PH1, PH2 from the outer edge, and inside each switch ONB sits between VDD and VSS.

Each 12 x 12 um Cs unit is a separate generator instance, so every unit keeps its own mismatch draw. The eight units sit in two rows of four in a common-centroid checkerboard, and a ring of 16 dummy units surrounds them:

.. list-table::
   :header-rows: 0

   * - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
   * - dummy
     - Cs_p
     - Cs_n
     - Cs_p
     - Cs_n
     - dummy
   * - dummy
     - Cs_n
     - Cs_p
     - Cs_n
     - Cs_p
     - dummy
   * - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy

Top plates (XP, XN) are wired on metal4 and bottom plates (AP, AN) on metal3, in the channels between the rows. The XP and AP channel pieces are joined in the gap left of the array and the XN and AN pieces in the gap right of it, so the summing nodes XP and XN are the MIM top plates and never cross each other. Every dummy has both plates shorted and tied to VSS. signoff's LVS drops shorted dummies, so they need no entry in the schematic.

Each switch is one subcell placed four times. Its boot capacitor and Mswitch lie below a channel of ten metal2 tracks, one per net, and the small devices lie in one row above the channel. Each device terminal drops on a metal3 line to its track. The devices are listed in a table in the script (model, finger width, fingers and the nets of gate, even and odd stripes), which is the only part to edit when the switch's netlist changes.

Checks and results
------------------

``signoff run signoff/hh_core.toml`` checks the drawn core alone: DRC in KLayout and Magic, LVS against ``build/netlist/hh_core.spice`` (``hh_core`` with its two leaves, built by ``make netlist``), the C-only extraction, the row below and the planted fault. Its last run ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, KLayout and Magic
     - no errors
   * - LVS
     - match
   * - Area (``hh_core.area_um2``)
     - 20,592 um2 (221.2 x 93.1 um)
   * - Schematic devices
     - 69 (55 MOSFETs, 14 MIM capacitors)
   * - Drawn devices
     - 126 MOSFET fingers, 30 MIM capacitors (16 of them dummies)
   * - Wiring capacitance (``hh_core.wiring_fF``)
     - 1,232 fF

Row core_input_ron reads the input switches' on-resistance from INP to AP and from INN to AN at 11 input levels from 0.65 to 1.15 V, with the bootstrap charged and 100 uA drawn from the bottom plate 14 ns before the end of a 24 ns track phase (``benches/core_ron.sp``). The bench also prints the flip switches, and the bottom-plate and common-mode switches at VCMX - 0.1 V, VCMX and VCMX + 0.1 V, where VCMX comes from hh_bias at the corner (``doc/note_bottom_plate_switch.rst``), and row core_bottom_ron holds the bottom-plate path to 30 ohm. Figures in ohm, extracted core, the bottom-plate column with Mbottom at 74.4 um (``signoff run signoff/hh_core.toml --only spec``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (limit 40)
     - Flip
     - Bottom-plate
     - Common-mode
   * - tt
     - 22.1
     - 22.3
     - 17.3
     - 707
   * - ss_hot
     - 34.6
     - 34.3
     - 29.4
     - 1238
   * - ss_cold
     - 25.1
     - 24.9
     - 17.4
     - 705
   * - ff_cold
     - 11.8
     - 12.0
     - 8.6
     - 408

At ss_hot the schematic reads 33.4 ohm for the input switches and 32.2 ohm for the bottom-plate path (``signoff sim signoff/hh_core.toml core_ron --corner ss_hot --schematic``). The extraction adds wiring capacitance to each switch's gate and top nodes, which lowers the bootstrapped gate drive a little.

In the whole circuit, ``signoff sim signoff/hastyhold.toml func --corner tt`` with the extracted core reads err_mv = 0.87 mV and pwr_mw = 5.94 mW. The same run with ``--schematic`` (the core's schematic, which no longer holds wire estimates) reads 0.53 mV and 5.85 mW. The extraction puts about 100 fF on each summing node and 120 fF on each bottom-plate node, against the 8 fF and 15 fF that the schematic's wire estimates assumed.

Probing the extracted core
--------------------------

The extracted core is flat. A net inside a switch is named with an underscore, and devices are renumbered and split into fingers:

.. list-table::
   :header-rows: 1

   * - Schematic probe
     - Extracted core
   * - ``v(xdut.xcore.xflip_p.gate)``, ``.top``, ``.bottom``, ``.lift``, ``.guard``, ``.release`` (same for ``xflip_n``, ``xinput_p``, ``xinput_n``, and under ``xdut.xbody.xcore``)
     - ``v(xdut.xcore.xflip_p_gate)``, ``_top``, ``_bottom``, ``_lift``, ``_guard``, ``_release``
   * - ``v(xdut.xcore.ap)``, ``v(xdut.xcore.an)``
     - unchanged
   * - ``@m.xdut.xcore.xflip_p.xmswitch.msky130_fd_pr__nfet_01v8[gds]``
     - none: Mswitch is eight devices ``xdut.xcore.xN`` with numbers that change with the layout, so read it with ``--schematic``
   * - ``@c.xdut.xcore.xsample.xcs_p1.c1[capacitance]``
     - none: the Cs units are renumbered like the MOSFETs and the dummies are in the netlist too

Note that an element connected to a schematic name, such as ``rhold_gate_p xdut.xcore.xflip_p.gate`` in ``benches/frozen_hold.spice``, silently makes a new floating node in the extracted core instead of failing.

Failures met while drawing
--------------------------

* A met3 wire within 1.2 um of a MIM bottom plate (KLayout capm.2b_a), or within 1.34 um of an unrelated MIM (Magic capm.11), fails even when it carries the plate's own net. The channel tracks, the side gaps and the switch corridor were widened, and the lowest switch track was moved 1.5 um above the boot capacitor.
* Via1 on a 0.23 um source or drain stripe failed the metal1 and metal2 enclosures. Each via now has a 0.26 um metal1 pad and a 0.32 um metal2 strap.
* A generated MIM brings its bottom plate up to metal4 on its right edge. A metal4 summing-node route laid across a cancelling capacitor shorted XN to PH1EB, so both routes now pass above those capacitors.
* The first bus order put PH1 beside PH1B and PH2 beside PH2B for the whole 221 um width, and their corridor lines beside each other too, with 34 fF and 15 fF between them. PH1 rises one stage before PH1B falls, so PH1B was lifted to 2.087 V at ff, -40 C, 1.98 V, and the input switches' Mdischarge and Moff (gate on PH1B, source on VSS) missed the bootstrap_stress row of 2.08 V on the extracted core (``signoff sim signoff/hastyhold.toml stress --corner ff_cold``), where the schematic had read 2.031 V. A slower PH1B predriver made it worse (2.142 V), because PH1B then stayed high through more of the PH1 edge, and a PH1B driver twice as wide read 2.105 V. The buses, the corridor and the switch tracks were reordered so that no ON or ONB line has such a neighbour, which takes both couplings below 0.3 fF.
